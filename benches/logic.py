"""Logic bench: the Icarus reset test, the mean-ratio check in Verilator, and the cocotb cases."""

import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flam_bench as fb  # noqa: E402
from model import mash  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
HERE = ROOT / "benches" / "logic"
RESET_BENCH = HERE / "flam_ctrl_reset_tb.sv"
RATIO_HARNESS = HERE / "mean_ratio.cpp"
RATIO_CASES = ROOT / "tests" / "cases" / "mean_ratio.txt"
JOBS = 2

RESET_LINE = re.compile(r"^reset_unknown = (\d+)$")


def run(command, cwd, log, stdin=None):
    """Run a build or simulation step; any non-zero exit is a bench error."""
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdin=stdin,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-30:])
        raise fb.BenchError(f"{Path(str(command[0])).name} failed ({result.returncode}):\n{tail}")
    return Path(log).read_text()


def reset_unknown(text):
    """The count printed by the reset test; exactly one such line, or the run is broken."""
    values = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise fb.BenchError(f"reset test printed {len(values)} reset_unknown lines")
    return values[0]


def run_reset_test(folder, rtl=RTL):
    compiled = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", compiled, RESET_BENCH, *rtl], folder, folder / "reset_build.log")
    return reset_unknown(run(["vvp", "-n", compiled], folder, folder / "reset.log"))


def read_ratio_cases(path):
    """(N, K, M) of every line; a line that can't be read or a setting out of range fails."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise fb.BenchError(f"{path}:{number}: can't read {line!r}")
        n, k, m = (int(field) for field in fields)
        try:
            mash.check_setting(n, k, m)
        except ValueError as error:
            raise fb.BenchError(f"{path}:{number}: {error}") from error
        cases.append((n, k, m))
    if not cases:
        raise fb.BenchError(f"{path} holds no case")
    return cases


def ratio_input(cases):
    """The harness's input: N K M, the edges to skip after the apply edge, and one period."""
    skip = mash.LATENCY + mash.FILL
    return "".join(f"{n} {k} {m} {skip} {mash.period(k, m)}\n" for n, k, m in cases)


def ratio_errors(cases, text):
    """Periods whose sum of d differs from period (N + K/M), in integers: sum M = P (N M + K)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != len(cases):
        raise fb.BenchError(f"{len(lines)} results for {len(cases)} moduli")
    errors = 0
    for (n, k, m), line in zip(cases, lines):
        fields = line.split()
        if len(fields) != 5 or not all(field.isdigit() for field in fields):
            raise fb.BenchError(f"can't read harness line {line!r}")
        got_n, got_k, got_m, cycles, total = (int(field) for field in fields)
        if (got_n, got_k, got_m) != (n, k, m) or cycles != mash.period(k, m):
            raise fb.BenchError(f"harness line {line!r} is not the case {n} {k} {m}")
        if total * m != cycles * (n * m + k):
            print(f"N {n}, K {k}, M {m}: sum of d over {cycles} cycles is {total}, "
                  f"mean {total / cycles:.9f} against {n + k / m:.9f}", flush=True)
            errors += 1
    return errors


def run_ratio_check(folder, rtl_folder=ROOT / "rtl", case_file=RATIO_CASES):
    cases = read_ratio_cases(case_file)
    run(["verilator", "--cc", "--exe", "--build", "-j", JOBS, "-Mdir", folder / "obj",
         "--top-module", "flam_mash", Path(rtl_folder) / "flam_mash.sv", RATIO_HARNESS,
         "-o", "mean_ratio"], folder, folder / "ratio_build.log")
    (folder / "ratio_in.txt").write_text(ratio_input(cases))
    with open(folder / "ratio_in.txt") as stdin:
        text = run([folder / "obj" / "mean_ratio"], folder, folder / "ratio.log", stdin=stdin)
    return len(cases), ratio_errors(cases, text)


def case_results(path):
    """(cases run, cases failed) from cocotb's results file."""
    if not Path(path).is_file():
        raise fb.BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise fb.BenchError(f"can't read {path}: {error}") from error
    cases = failures = 0
    for case in tree.iter("testcase"):
        cases += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failures += 1
            print(f"case failed: {case.get('name')}", flush=True)
        elif case.find("skipped") is not None:
            raise fb.BenchError(f"case {case.get('name')} was skipped")
    if cases == 0:
        raise fb.BenchError(f"{path} holds no case")
    return cases, failures


def run_cases(folder, expected):
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = JOBS
    simulator = cocotb_runner.get_runner("verilator")
    build = folder / "cocotb"
    simulator.build(sources=RTL, hdl_toplevel="flam_ctrl", build_dir=build, always=True,
                    build_args=["-Wno-fatal", "--x-initial", "unique"], timescale=("1ps", "1ps"),
                    log_file=folder / "cocotb_build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # Every variable starts at all ones, so each active-low reset sees a falling edge. With
    # Verilator's zeros a reset gate that is low from time zero is never taken.
    simulator.test(test_module="test_flam_ctrl", hdl_toplevel="flam_ctrl", build_dir=build,
                   test_args=["+verilator+rand+reset+1"],
                   test_dir=HERE, results_xml=results, log_file=folder / "cocotb.log",
                   extra_env={"FLAM_ROOT": str(ROOT), "PYTHONPATH": str(HERE),
                              "COCOTB_RANDOM_SEED": "1"})
    cases, failures = case_results(results)
    if cases != expected:
        raise fb.BenchError(f"{cases} cases ran, the bench lists {expected}")
    return cases, failures


# Cases of test_flam_ctrl.py, parametrised ones counted once a setting
CASES = 1 + 1 + 6 + 2 + 4 + 1 + 1 + 2 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    try:
        unknown = run_reset_test(folder)
        moduli, errors = run_ratio_check(folder)
        cases, failures = run_cases(folder, CASES)
    except fb.BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr, flush=True)
        return 1
    fb.figure("reset_unknown", unknown)
    fb.figure("ratio_moduli", moduli)
    fb.figure("ratio_errors", errors)
    fb.figure("cases", cases)
    fb.figure("failures", failures)
    children = os.times()
    print(f"CPU {time.process_time() - started + children.children_user + children.children_system:.0f} s "
          "(this process and its children)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
