import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lock, plant  # noqa: E402
from model.channels import Band  # noqa: E402
from model.params import Filter, Pump  # noqa: E402

T_REF = 4e-9
FILTER = Filter(r1=5.5e3, c1=44e-12, c2=1.25e-12, r3=8.8e3, c3=0.3e-12)
LEVELS = (0.2, 0.35, 0.5)
UNIT = 50e-6 / 12


def bench_module(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(f"{name}_under_test", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def typical_bands(f_top=8.9e9, numbers=range(32)):
    table = plant.band_table(f_top, 3.7)
    return [Band(b, LEVELS, tuple(table[b] * (1 + 0.4 * (v - 0.35)) for v in LEVELS)) for b in numbers]


def typical_corner(fixed_settle_s=150e-9, t_off=0.8e-9, bands=None):
    pumps = [Pump.flat(UNIT * (8 + t), reset_pulse=55e-12, sink_width=0.5e-9,
                       sink_current=UNIT * (8 + t) * t_off / 0.5e-9) for t in range(8)]
    bands = lock.complete_bands(typical_bands()) if bands is None else bands
    return lock.Corner(bands, pumps, FILTER, 0.7, 32e-12, fixed_settle_s)


# ---------------------------------------------------------------- lock time

def disturbed_ring(last_off, count=1200, start=1e-9, step=40e-12):
    """Edges of an exact integer ring whose edges before last_off sit late by step per edge
    left to go, so only windows starting at or after edge last_off - 1 pass."""
    index = np.arange(count)
    late = np.where(index < last_off, (last_off - index) * step, 0.0)
    return start + index * T_REF + late, [20] * count


def test_lock_time_of_a_known_record():
    times, ratios = disturbed_ring(500)
    took, figures, log = lock.measure_lock(times, ratios, (20, 0, 2), 0.0, 5e-6)
    # the first passing window ends at edge 588 (check at 2.36 us), the stop is the next check
    assert took == pytest.approx(2.40e-6, abs=1e-12)
    assert figures["freq_err_ppm"] == 0.0
    assert "2.360 us" in log[-2] and "2.400 us" in log[-1]


def test_later_settling_reads_later_by_the_same_time():
    early, _, _ = lock.measure_lock(*disturbed_ring(500), (20, 0, 2), 0.0, 5e-6)
    late, _, _ = lock.measure_lock(*disturbed_ring(700), (20, 0, 2), 0.0, 5e-6)
    assert late - early == pytest.approx(200 * T_REF, abs=1e-12)


def test_lock_time_counts_from_enable():
    times, ratios = disturbed_ring(500)
    took, _, _ = lock.measure_lock(times + 1e-6, ratios, (20, 0, 2), 1e-6, 6e-6)
    assert took == pytest.approx(2.40e-6, abs=1e-12)


def test_a_record_that_never_settles_gives_no_lock():
    times, ratios = disturbed_ring(1200)
    took, figures, log = lock.measure_lock(times, ratios, (20, 0, 2), 0.0, 5e-6)
    assert took is None and figures is None and log


def test_garbled_lock_record_fails():
    times, ratios = disturbed_ring(500)
    with pytest.raises(lock.LockError):
        lock.measure_lock(times[:-1], ratios, (20, 0, 2), 0.0, 5e-6)
    broken = times.copy()
    broken[300] = np.nan
    with pytest.raises(lock.LockError):
        lock.measure_lock(broken, ratios, (20, 0, 2), 0.0, 5e-6)
    swapped = times.copy()
    swapped[[300, 301]] = swapped[[301, 300]]
    with pytest.raises(lock.LockError):
        lock.measure_lock(swapped, ratios, (20, 0, 2), 0.0, 5e-6)
    with pytest.raises(ValueError):
        lock.measure_lock(times, [20.5] * len(times), (20, 0, 2), 0.0, 5e-6)


def test_worst_channel_in_either_order():
    transient = bench_module("lock_transient")

    def result(lock_s, at_lock, at_limit):
        return lock.LockResult((20, 1, 3), lock_s, {"freq_err_ppm": at_lock},
                               {"freq_err_ppm": at_limit}, 20, 4, 0, 3e-6, 4e8)

    results = [result(4.1e-6, 9.5, 0.4), result(4.6e-6, 3.0, 0.2)]
    for ordered in (results, results[::-1]):
        lock_us, freq = transient.worst(ordered)
        assert lock_us == pytest.approx(4.6) and freq == pytest.approx(9.5)
    never = replace(results[0], lock_s=None, figures=None, at_limit={"freq_err_ppm": 40.0})
    lock_us, freq = transient.worst([results[1], never])
    assert lock_us == float("inf") and freq == pytest.approx(40.0)


# ---------------------------------------------------------------- plant

def first_edges(plant_, count, d=20):
    """Divided edges from now on, in seconds from now."""
    start = time = plant_.time
    edges = []
    while len(edges) < count and time < start + 1e-6:
        time += 1e-9
        edge = plant_.advance_to(time)
        if edge is not None:
            edges.append(edge - start)
            plant_.count_from_edge(d)
    return np.array(edges)


def test_ring_stops_while_disabled_and_settles_from_enable():
    corner = typical_corner(fixed_settle_s=150e-9)
    ring = lock.LoopPlant(corner, 5e9)
    ring.set_controls(lock.Controls(en=0, d=20))
    assert first_edges(ring, 5).size == 0
    ring.set_controls(lock.Controls(en=1, d=20))
    edges = first_edges(ring, 200)
    final = lock.band_frequency(corner.bands[16], 0.35)
    # theta = f (t - 0.7 tau (1 - exp(-t / tau))), with 0.5 % left after 150 ns
    tau = 150e-9 / np.log(0.7 / 0.005)
    first = brentq(lambda t: final * (t - 0.7 * tau * -np.expm1(-t / tau)) - 20, 1e-12, 1e-7)
    assert edges[0] == pytest.approx(first, rel=1e-6)
    assert 20 / edges[0] < 0.5 * final
    late = 20 / np.diff(edges[edges > 160e-9][:2])[0]
    assert abs(late / final - 1) < 0.005
    early = 20 / np.diff(edges[edges > 40e-9][:2])[0]
    assert abs(early / final - 1) > 0.05


def test_slower_settling_is_slower():
    fast = first_edges(lock.LoopPlant(typical_corner(75e-9), 5e9), 1)
    slow = first_edges(lock.LoopPlant(typical_corner(300e-9), 5e9), 1)
    assert fast.size == slow.size == 0
    edges = {}
    for settle in (75e-9, 300e-9):
        ring = lock.LoopPlant(typical_corner(settle), 5e9)
        ring.set_controls(lock.Controls(en=1, d=20))
        edges[settle] = first_edges(ring, 60)
    assert edges[75e-9][-1] < edges[300e-9][-1]


def test_cal_lines_drive_the_ring_to_their_levels():
    corner = typical_corner(fixed_settle_s=1e-12)
    for line, level in (("cal_lo", 0.2), ("cal_hi", 0.5)):
        ring = lock.LoopPlant(corner, 5e9)
        ring.set_controls(lock.Controls(en=1, d=13, cal_mid=0, **{line: 1}))
        edges = first_edges(ring, 20, d=13)
        measured = 13 / np.mean(np.diff(edges[5:]))
        assert measured == pytest.approx(lock.band_frequency(corner.bands[16], level), rel=1e-6)


def test_cal_lines_together_fail():
    ring = lock.LoopPlant(typical_corner(), 5e9)
    with pytest.raises(lock.LockError):
        ring.set_controls(lock.Controls(en=1, cal_lo=1, cal_hi=1, cal_mid=0))


def test_filled_bands_follow_the_bank():
    measured = typical_bands(numbers=range(14, 22))
    complete = lock.complete_bands(measured)
    truth = typical_bands()
    for number in (0, 9, 16, 31):
        assert complete[number].hertz == pytest.approx(truth[number].hertz, rel=1e-9)
    with pytest.raises(lock.LockError):
        lock.complete_bands(measured[:1])
    with pytest.raises(lock.LockError):
        lock.complete_bands(measured, {40: 5e9})


# ---------------------------------------------------------------- band step

def step_case(icp_scale, t_off):
    corner = typical_corner()
    pump = corner.pumps[4].scaled(icp_scale)
    pump = replace(pump, sink_current=t_off * pump.icp(0.35) / pump.sink_width)
    target = lock.band_frequency(corner.bands[26], 0.21)
    ratio = target / 250e6
    channel = (int(ratio), round((ratio % 1) * 2 ** 20), 2 ** 20)
    return corner, pump, channel


def test_no_step_no_slip():
    corner, pump, channel = step_case(1.0, 0.8e-9)
    slips, lost, largest = lock.band_step(corner, 26, 26, channel, pump, 300, 300)
    assert (slips, lost) == (0, 0)
    assert 0.8e-9 - 0.6e-9 < largest < 0.8e-9 + 0.6e-9


def test_a_weak_loop_slips_where_the_design_loop_does_not():
    corner, pump, channel = step_case(1.0, 0.8e-9)
    assert lock.band_step(corner, 26, 25, channel, pump, 300, 1200)[0] == 0
    corner, pump, channel = step_case(0.35, 1.2e-9)
    slips, lost, largest = lock.band_step(corner, 26, 25, channel, pump, 300, 1200)
    assert slips > 0 and lost > 0 and largest > T_REF


# ---------------------------------------------------------------- the RTL in Verilator

def test_lock_from_enable_with_the_rtl(tmp_path):
    transient = bench_module("lock_transient")
    executable = transient.build(tmp_path)
    corner = typical_corner()
    lines = []
    results = transient.lock_channels(executable, corner, ((20, 1, 3),), emit=lines.append)
    result = results[0]
    # bias wait, band search and trim take some 2.9 us; the loop then settles in about 1.5 us
    assert 2.5e-6 < result.closed_s < 3.3e-6
    assert result.lock_s is not None and result.closed_s < result.lock_s < 5e-6
    assert result.figures["freq_err_ppm"] <= 10 and result.at_limit["freq_err_ppm"] < 5
    # the ring itself sits on the channel; its mean over 0.5 us carries a few ps of the
    # modulator's wander, so this catches a divider that counts from the wrong phase
    assert abs(result.ring_hz / ((20 + 1 / 3) * 250e6) - 1) < 30e-6
    expected = min(range(32), key=lambda b: abs(lock.band_frequency(corner.bands[b], 0.35) / 5.0833e9 - 1))
    assert abs(result.band - expected) <= 1
    assert any("block means of 30 cycles over 90" in line for line in lines)


@pytest.mark.parametrize("body", ["while read line; do echo 1 0 1; done", "exit 0"])
def test_a_garbled_or_silent_harness_fails(tmp_path, body):
    transient = bench_module("lock_transient")
    script = tmp_path / "harness"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    harness = transient.Harness(script)
    try:
        with pytest.raises(lock.LockError):
            lock.run_lock(harness, typical_corner(), (20, 1, 3))
    finally:
        harness.process.kill()
        harness.process.wait()


def test_hop_band_is_read_from_the_rtl(tmp_path):
    transient = bench_module("lock_transient")
    assert 16 <= transient.hop_band() <= 31
    garbled = tmp_path / "flam_ctrl.sv"
    garbled.write_text("module flam_ctrl #(parameter int HOP = 30) ();\nendmodule\n")
    with pytest.raises(lock.LockError):
        transient.hop_band(garbled)
