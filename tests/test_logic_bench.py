"""Short tests of the logic bench's measurements, its planted faults and the plant model."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flam_bench as fb  # noqa: E402
import logic  # noqa: E402
from model import mash, plant  # noqa: E402

FAULTS = ROOT / "tests" / "faults"

# Three channels whose modulator periods add up to about 3.7 million cycles
SHORT_CASES = "20 1 3\n24 999 1000\n18 1 1048576\n"


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


def patched_rtl(tmp_path, patch):
    """A copy of rtl/ with one of the planted faults applied."""
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_reset_count_is_read_exactly():
    assert logic.reset_unknown("in reset: 0 unknown\nreset_unknown = 3\n") == 3
    assert logic.reset_unknown("reset_unknown = 0") == 0
    for text in ("", "reset_unknown = x", "reset_unknown = 1\nreset_unknown = 0",
                 "reset_unknown = -1", "reset_unknown: 0"):
        with pytest.raises(fb.BenchError):
            logic.reset_unknown(text)


def test_ratio_check_counts_a_wrong_sum():
    cases = [(20, 1, 3), (16, 1000, 1001)]
    periods = [mash.period(k, m) for _, k, m in cases]
    exact = [p * (n * m + k) // m for (n, k, m), p in zip(cases, periods)]
    lines = [f"{n} {k} {m} {p} {s}" for (n, k, m), p, s in zip(cases, periods, exact)]
    assert logic.ratio_errors(cases, "\n".join(lines)) == 0

    # one count too many and one too few, in either case
    for index in (0, 1):
        for change in (1, -1):
            wrong = list(exact)
            wrong[index] += change
            text = "\n".join(f"{n} {k} {m} {p} {s}"
                             for (n, k, m), p, s in zip(cases, periods, wrong))
            assert logic.ratio_errors(cases, text) == 1


def test_ratio_check_refuses_missing_or_garbled_output():
    cases = [(20, 1, 3), (16, 1000, 1001)]
    period = mash.period(1, 3)
    good = f"20 1 3 {period} {period * 61 // 3}"
    for text in ("", good, good + "\n16 1000 1001 5", good + "\n16 1000 1001 x 7",
                 good + f"\n16 1000 1002 {mash.period(1000, 1001)} 7",
                 good + "\n16 1000 1001 12 7"):
        with pytest.raises(fb.BenchError):
            logic.ratio_errors(cases, text)


def test_ratio_cases_are_checked(tmp_path):
    cases = logic.read_ratio_cases(logic.RATIO_CASES)
    moduli = {m for _, _, m in cases}
    assert len(moduli) >= 30 and {2, 3, 1000, 1001, 2**20 - 1, 2**20} <= moduli
    for text in ("", "# none\n", "20 1\n", "20 1 x\n", "15 1 3\n", "20 3 3\n", "20 1 1\n",
                 f"20 1 {2**20 + 1}\n"):
        path = tmp_path / "cases.txt"
        path.write_text(text)
        with pytest.raises(fb.BenchError):
            logic.read_ratio_cases(path)


def test_case_results_are_counted(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase>'
                    '<testcase name="c"><error message="y"/></testcase>'
                    '<testcase name="d"/></testsuite></testsuites>')
    assert logic.case_results(path) == (4, 2)

    for text in ("", "<testsuites>", "<testsuites><testsuite/></testsuites>",
                 '<testsuites><testsuite><testcase name="a"><skipped/></testcase>'
                 '</testsuite></testsuites>'):
        path.write_text(text)
        with pytest.raises(fb.BenchError):
            logic.case_results(path)
    with pytest.raises(fb.BenchError):
        logic.case_results(tmp_path / "none.xml")


def test_mean_ratio_passes_and_catches_the_wrapping_fault(tmp_path):
    tool("verilator")
    cases = tmp_path / "cases.txt"
    cases.write_text(SHORT_CASES)
    good = tmp_path / "good"
    good.mkdir()
    assert logic.run_ratio_check(good, ROOT / "rtl", cases) == (3, 0)

    faulty = tmp_path / "faulty"
    faulty.mkdir()
    moduli, errors = logic.run_ratio_check(faulty, patched_rtl(faulty, "mash_wrap.patch"), cases)

    # At K = 1, M = 2^20 one period of 2^21 cycles still holds two carries, so only the
    # other two channels show the fault
    assert moduli == 3 and errors == 2


def test_reset_test_passes_and_catches_an_unreset_band(tmp_path):
    tool("iverilog")
    good = tmp_path / "good"
    good.mkdir()
    assert logic.run_reset_test(good) == 0

    faulty = tmp_path / "faulty"
    faulty.mkdir()
    rtl = sorted(patched_rtl(faulty, "band_unreset.patch").glob("*.sv"))
    # five band bits at each of the three checks
    assert logic.run_reset_test(faulty, rtl) == 15


def test_a_failed_build_is_an_error(tmp_path):
    tool("iverilog")
    broken = tmp_path / "flam_broken.sv"
    broken.write_text("module flam_ctrl; wire x = ; endmodule\n")
    with pytest.raises(fb.BenchError):
        logic.run_reset_test(tmp_path, [broken])


def test_plant_known_answers():
    p = plant.typical()
    ring = plant.Plant(p)
    assert ring.frequency(31, p.vmid) == pytest.approx(8.9e9)
    assert ring.frequency(0, p.vmid) == pytest.approx(8.9e9 / 3.7)
    assert all(b > a for a, b in zip(p.bands, p.bands[1:]))

    # gain grows with frequency: 0.4 of f per volt
    for band in (0, 31):
        slope = ring.frequency(band, 0.45) - ring.frequency(band, 0.25)
        assert slope / 0.2 == pytest.approx(0.4 * ring.frequency(band, p.vmid))

    # a window of 32 reference cycles holds 32 f / (250 MHz N) divided cycles
    assert ring.count(31, p.vmid, 20, 32) == pytest.approx(32 * 8.9e9 / 250e6 / 20)

    # warmer and slower with a negative drift
    ring.temperature = 125
    drifting = plant.Plant(plant.typical(drift=-1e-3))
    drifting.temperature = 125
    assert drifting.frequency(16, p.vmid) == pytest.approx(0.9 * ring.frequency(16, p.vmid))

    slow = plant.slow()
    assert slow.bands[31] / slow.bands[30] == pytest.approx(1.072)


def test_plant_calibration_levels_and_comparators():
    p = plant.typical(low_offset=0.01, high_offset=-0.02)
    ring = plant.Plant(p)
    for line, level in (("cal_lo", 0.2), ("cal_mid", 0.35), ("cal_hi", 0.5)):
        controls = plant.Controls(en=1, **{"cal_lo": 0, "cal_mid": 0, "cal_hi": 0, line: 1})
        assert ring.divided_edge(0.0, controls) == pytest.approx(level)
    # vhi is above vwh less its offset, 0.47 V
    assert (ring.low, ring.high) == (0, 1)
    ring.divided_edge(0.0, plant.Controls(en=1, cal_mid=0, cal_lo=1))
    assert (ring.low, ring.high) == (1, 0)

    with pytest.raises(plant.PlantError):
        ring.divided_edge(0.0, plant.Controls(en=1, cal_lo=1, cal_mid=0, cal_hi=1))
    with pytest.raises(plant.PlantError):
        ring.divided_edge(0.0, plant.Controls(en=1, cal_mid=1, close=1, en_pfd=1))


def test_plant_loop_pulls_vtune_the_right_way():
    p = plant.typical()
    closed = plant.Controls(en=1, en_pfd=1, close=1, cal_mid=0)

    # a late divided edge (fb lags) must raise vtune, an early one lower it
    for lag, sign in ((0.3e-9, 1), (-0.3e-9, -1)):
        ring = plant.Plant(p)
        ring.divided_edge(10 * plant.T_REF + p.t_off, closed)
        before = ring.c1_voltage
        ring.divided_edge(11 * plant.T_REF + p.t_off + lag, closed)
        assert sign * (ring.c1_voltage - before) > 0
        assert ring.c1_voltage - before == pytest.approx(
            ring.pump_current(4) * lag / p.c1)
