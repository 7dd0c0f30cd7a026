"""Short tests of flam_mash against model/mash.py, in Icarus and in ngspice through d_cosim."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

RTL = ROOT / "rtl" / "flam_mash.sv"
BENCH = ROOT / "tests" / "mash" / "flam_mash_tb.sv"
CASES = ROOT / "tests" / "cases" / "mash_cycles.txt"
WRAPPER = ROOT / "benches" / "cosim" / "flam_mash_cosim.sv"
DECK = ROOT / "tests" / "mash" / "cosim_smoke.sp"

# Whole periods run in the model only. M' > 2^19 for every M, so no period is shorter than
# 2^19 cycles, and Icarus takes about a minute for that. The RTL is held to the model edge by
# edge instead. Each case is (N, K, M, period), with the periods that are worked out by hand
# from the closed forms of the accumulators (None where only the model and stepping give it).
PERIOD_CASES = [
    (16, 1, 2, None),
    (20, 1, 3, 9 * 2**19),
    (24, 3, 7, None),
    (20, 4, 13, None),
    (24, 999, 1000, None),
    (16, 1000, 1001, None),
    (20, 12345, 2**20 - 1, None),
    (18, 1, 2**20, 2**21),
    (21, 262144, 524309, 524309),
]

# The cosim deck's channel and its samples (d after the first 30 rising edges)
COSIM_CHANNEL = {"N": 16, "K": 1, "M": 3, "FRAC": 1}
COSIM_SAMPLES = 30
VALUE_LINE = re.compile(r"^d_(\d+)\s*=\s*(\S+)\s*$")


class OutputError(RuntimeError):
    """A simulation whose output is missing or can't be read."""


class Mismatch(AssertionError):
    """RTL output that differs from the model."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, limit_lines=40):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        log = "\n".join((result.stdout + result.stderr).splitlines()[-limit_lines:])
        raise OutputError(f"{Path(command[0]).name} failed ({result.returncode}):\n{log}")
    return result.stdout + result.stderr


def read_cases(path):
    """(N, frac, K, M, cycles) of every line of a case file."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path}:{number}: can't read case line {line!r}")
        n, frac, k, m, cycles = (int(field) for field in fields)
        if frac not in (0, 1):
            raise ValueError(f"{path}:{number}: frac must be 0 or 1")
        mash.check_setting(n, k, m)
        cases.append((n, frac, k, m, cycles))
    if not cases:
        raise ValueError(f"{path}: no cases")
    return cases


def run_rtl(rtl, cases, folder):
    """Compile the testbench with this RTL, run a case file, and return d after every edge."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder = Path(folder).resolve()
    cases = Path(cases).resolve()
    compiled = folder / "flam_mash_tb.vvp"
    output = folder / "d.txt"
    run([iverilog, "-g2012", "-o", str(compiled), str(BENCH), str(rtl)], folder)
    run([vvp, "-N", str(compiled), f"+cases={cases}", f"+out={output}"], folder)
    return read_output(output)


def read_output(path):
    """The d values a testbench run wrote, one a line, closed by 'end COUNT'."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"no output file {path}")
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"end \d+", lines[-1]):
        raise OutputError(f"{path}: output does not end with 'end COUNT'")
    values = []
    for number, line in enumerate(lines[:-1], 1):
        if not re.fullmatch(r"\d+", line) or not 0 <= int(line) <= 31:
            raise OutputError(f"{path}:{number}: can't read d from {line!r}")
        values.append(int(line))
    if len(values) != int(lines[-1].split()[1]):
        raise OutputError(f"{path}: {len(values)} values, but the run counted {lines[-1]}")
    return values


def expected_output(cases):
    """The model's d after every edge of a case-file run, from reset."""
    registers = mash.Registers()
    values = []
    for n, frac, k, m, cycles in cases:
        values.append(registers.edge(apply=True, frac=frac, n=n, k=k, m=m))
        values.extend(registers.edge(frac=1 - frac, n=31 - n, k=k ^ 0xFFFFF, m=m ^ 0x1FFFFF)
                      for _ in range(cycles))
    return values


def compare(actual, expected):
    if len(actual) != len(expected):
        raise Mismatch(f"{len(actual)} values from the RTL, {len(expected)} from the model")
    misses = [(edge, got, want) for edge, (got, want) in enumerate(zip(actual, expected))
              if got != want]
    if misses:
        raise Mismatch(f"{len(misses)} edges differ, the first (edge, RTL, model): {misses[:5]}")


def test_scale_shift_known_answers():
    assert [mash.scale_shift(m) for m in (2, 3, 7, 13, 1000, 1001)] == [19, 18, 17, 16, 10, 10]
    assert [mash.scale_shift(m) for m in (2**20 - 1, 2**20, 524309, 65536)] == [0, 0, 0, 4]
    assert mash.scaled(1, 3) == (262144, 786432)
    assert mash.scaled(999, 1000) == (1022976, 1024000)
    for m in (0, 1, 2**20 + 1):
        with pytest.raises(ValueError):
            mash.scale_shift(m)


def test_sequence_starts_from_the_seed():
    # M = 2^20, K = 1: from the seed (1, 0, 0) the last accumulator holds C(j+1, 3), which first
    # reaches 2^20 at j = 185 (186 185 184 / 6 = 1055240), so y is 0 up to there and then
    # shows the carry through (1 - z^-1)^2.
    values = mash.offsets(1, 2**20, 200)
    assert values[:185] == [0] * 185
    assert values[185:188] == [1, -2, 1]
    assert set(mash.offsets(500, 1001, 20000)) == {-3, -2, -1, 0, 1, 2, 3, 4}


def test_mean_check_is_sharp():
    n, k, m = 20, 1, 3
    period = mash.period(k, m)
    values = mash.sequence(n, k, m, mash.FILL + period)[mash.FILL:]
    assert mash.mean_is_exact(values, n, k, m)
    assert not mash.mean_is_exact(values[:-1], n, k, m)
    assert not mash.mean_is_exact(values, n, k + 1, m)
    values[period // 2] += 1
    assert not mash.mean_is_exact(values, n, k, m)


def test_periods_and_whole_period_means_in_the_model():
    for n, k, m, known in PERIOD_CASES:
        period = mash.period(k, m)
        if known is not None:
            assert period == known, (k, m)
        values = mash.sequence(n, k, m, mash.FILL + period + 64)
        assert mash.mean_is_exact(values[mash.FILL:mash.FILL + period], n, k, m), (n, k, m)
        assert values[mash.FILL + period:] == values[mash.FILL:mash.FILL + 64], (n, k, m)
    assert mash.stepped_period(1, 3, 10**7) == 9 * 2**19
    assert mash.stepped_period(12345, 2**20 - 1, 10**7) == mash.period(12345, 2**20 - 1)


def test_rtl_matches_the_model_edge_by_edge(tmp_path):
    cases = read_cases(CASES)
    actual = run_rtl(RTL, CASES, tmp_path)
    compare(actual, expected_output(cases))

    # Each setting reaches d after the stated latency, and integer mode holds d = N
    start = 0
    for n, frac, k, m, cycles in cases:
        after = actual[start + mash.N_LATENCY:start + cycles + 1]
        if frac:
            count = cycles + 1 - mash.LATENCY
            if count > 0:
                assert actual[start + mash.LATENCY:start + cycles + 1] == \
                    mash.sequence(n, k, m, count)
        else:
            assert after == [n] * len(after)
        start += cycles + 1


def test_a_modulator_wrapping_at_m_minus_one_fails(tmp_path):
    source = RTL.read_text()
    original = "m_scaled <= exact ? m_up : {1'b0, m_up[20:1]};"
    assert source.count(original) == 1
    planted = source.replace(original,
                             "m_scaled <= (exact ? m_up : {1'b0, m_up[20:1]}) - 21'd1;")
    mutant = tmp_path / "flam_mash.sv"
    mutant.write_text("// Deliberate test bug: the stages wrap at M' - 1 instead of M'.\n" + planted)
    actual = run_rtl(mutant, CASES, tmp_path)
    with pytest.raises(Mismatch):
        compare(actual, expected_output(read_cases(CASES)))


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(OutputError):
        read_output(tmp_path / "none.txt")
    for text in ("", "16\n17\n", "16\nx\nend 2\n", "16\n17\nend 3\n", "16\n40\nend 2\n",
                 "16\n17\nend\n"):
        garbled = tmp_path / "garbled.txt"
        garbled.write_text(text)
        with pytest.raises(OutputError):
            read_output(garbled)

    bad_case = tmp_path / "bad_case.txt"
    bad_case.write_text("20 1 1 3\n")
    with pytest.raises(ValueError):
        read_cases(bad_case)
    with pytest.raises(OutputError):
        run_rtl(RTL, bad_case, tmp_path)


def test_cosim_in_ngspice(tmp_path):
    iverilog, ngspice = tool("iverilog"), tool("ngspice")
    parameters = [f"-Pflam_mash_cosim.{name}={value}" for name, value in COSIM_CHANNEL.items()]
    run([iverilog, "-g2012", "-s", "flam_mash_cosim", *parameters, "-o", "flam_mash_cosim.vvp",
         str(WRAPPER), str(RTL)], tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    log = run([ngspice, "-b", str(DECK)], tmp_path)
    problems = [line for line in log.splitlines()
                if re.search(r"error|timestep too small|cannot open", line, re.IGNORECASE)]
    assert not problems, problems

    samples = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line.strip())
        if match:
            value = float(match.group(2))
            assert value == int(value), line
            samples[int(match.group(1))] = int(value)
    assert sorted(samples) == list(range(1, COSIM_SAMPLES + 1)), sorted(samples)

    # The deck resets, the wrapper applies the channel once, and sample j is d after edge j - 1
    registers = mash.Registers()
    expected = [registers.edge()]
    expected.append(registers.edge(apply=True, frac=COSIM_CHANNEL["FRAC"], n=COSIM_CHANNEL["N"],
                                   k=COSIM_CHANNEL["K"], m=COSIM_CHANNEL["M"]))
    expected.extend(registers.edge() for _ in range(COSIM_SAMPLES - 2))
    assert [samples[j] for j in range(1, COSIM_SAMPLES + 1)] == expected
    assert {15, 16, 17} <= set(expected)
