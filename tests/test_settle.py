import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import events, mash, settle, spurs  # noqa: E402
from model.params import Filter, Loop, Pump, Ring  # noqa: E402

T_REF = 4e-9
FILTER = Filter(r1=5.5e3, c1=44e-12, c2=1.25e-12, r3=8.8e3, c3=0.3e-12)


def free_ring(ratios, n, k, m, offset_ppm=0.0, start=0.3e-9):
    """Edge errors of a ring running open at (1 + offset) (N + K/M) / t_ref; ratios[i] ends edge i."""
    frequency = (n + k / m) / T_REF * (1 + offset_ppm * 1e-6)
    edges = start + np.cumsum(ratios) / frequency
    return edges - T_REF * np.arange(1, len(ratios) + 1)


def figures_at(freq, hold):
    return {"freq_err_ppm": abs(freq), "freq_err_signed_ppm": freq, "hold_ps": hold,
            "estimator": settle.ESTIMATOR, "span": 90, "block": 30}


# ---------------------------------------------------------------- ring time error

def test_exact_ring_gives_a_constant():
    ratios = mash.sequence(20, 1, 3, 1000)
    errors = free_ring(ratios, 20, 1, 3)
    ring = settle.ring_time_error(errors, ratios, 20, 1, 3)
    # the modulator alone moves the edges by a ring period or more
    assert np.ptp(errors) > 100e-12
    assert np.ptp(ring) < 1e-15


def test_ratio_belongs_to_the_cycle_that_ends_at_the_edge():
    ratios = mash.sequence(16, 1, 17, 1000)
    errors = free_ring(ratios, 16, 1, 17)
    early = settle.ring_time_error(errors[1:], ratios[:-1], 16, 1, 17)
    assert np.ptp(early) > 100e-12


def test_ring_time_error_against_the_event_run():
    # simulate() counts ratios[j] from edge j, so edge i ends the cycle of ratios[i - 1]
    ratios = mash.sequence(20, 1, 3, 1200)
    r = 20 + 1 / 3
    loop = Loop(r, Ring(r * 250e6, 0.35, 2e9), Pump.flat(48e-6), FILTER)
    record = events.simulate(loop, ratios, spurs.lock_error(loop))
    ring = settle.ring_time_error(record.errors[1:], ratios[:-1], 20, 1, 3)
    shifted = settle.ring_time_error(record.errors[1:], ratios[1:], 20, 1, 3)
    # the ring follows a few ps of the modulator's wander inside the bandwidth
    assert np.ptp(ring[600:]) < 10e-12
    assert np.ptp(shifted[600:]) > 100e-12


def test_garbled_time_error_input_fails():
    ratios = mash.sequence(20, 1, 3, 200)
    errors = free_ring(ratios, 20, 1, 3)
    with pytest.raises(settle.SettleError):
        settle.ring_time_error(errors[:-1], ratios, 20, 1, 3)
    broken = errors.copy()
    broken[50] = np.nan
    with pytest.raises(settle.SettleError):
        settle.ring_time_error(broken, ratios, 20, 1, 3)
    with pytest.raises(settle.SettleError):
        settle.ring_time_error([], [], 20, 1, 3)
    with pytest.raises(settle.SettleError):
        settle.ring_time_error(errors, np.asarray(ratios) + 0.5, 20, 1, 3)
    with pytest.raises(settle.SettleError):
        settle.ring_time_error(errors, ratios, 20, 3, 3)


# ---------------------------------------------------------------- block figures

@pytest.mark.parametrize("offset", [10.0, -10.0, 3.0])
def test_known_offset_reads_with_its_sign(offset):
    ratios = mash.sequence(20, 1, 3, 2000)
    ring = settle.ring_time_error(free_ring(ratios, 20, 1, 3, offset), ratios, 20, 1, 3)
    figures = settle.block_figures(ring)
    assert figures["freq_err_signed_ppm"] == pytest.approx(offset, abs=0.05)
    assert figures["freq_err_ppm"] == pytest.approx(abs(offset), abs=0.05)
    assert figures["estimator"] == "block means" and figures["span"] == 90


def test_hold_reads_the_largest_step_between_block_means():
    record = np.zeros(300)
    record[-60:-30] = 1.5e-12
    record[-30:] = 0.5e-12
    figures = settle.block_figures(record)
    assert figures["hold_ps"] == pytest.approx(1.5, rel=1e-9)
    # the same steps in the other order
    record[-60:-30] = 0.5e-12
    record[-30:] = 2.0e-12
    assert settle.block_figures(record)["hold_ps"] == pytest.approx(1.5, rel=1e-9)
    # a 10 ppm ramp steps 1.2 ps a block, and twice that at 20 ppm
    ramp = T_REF * 1e-6 * np.arange(300)
    assert settle.block_figures(10 * ramp)["hold_ps"] == pytest.approx(1.2, rel=1e-6)
    assert settle.block_figures(20 * ramp)["hold_ps"] == pytest.approx(2.4, rel=1e-6)


def test_only_the_last_span_counts():
    record = np.concatenate([np.linspace(0, 0.5e-9, 500), np.full(90, 1e-9)])
    figures = settle.block_figures(record)
    assert figures["freq_err_ppm"] == 0.0 and figures["hold_ps"] == 0.0
    assert settle.block_figures(record[:-1])["freq_err_ppm"] > 0


def locked_record(n, k, m, count):
    r = n + k / m
    # the trimmed pump: Icp Kvco / N at the design point's 48 uA, 2 GHz/V, 20 + 1/3
    loop = Loop(r, Ring(r * 250e6, 0.35, 2e9), Pump.flat(48e-6 * r / (20 + 1 / 3)), FILTER)
    ratios = mash.sequence(n, k, m, count + 1)
    record = events.simulate(loop, ratios, spurs.lock_error(loop))
    return settle.ring_time_error(record.errors[1:], ratios[:-1], n, k, m)


def test_noiseless_lock_of_16_1_17_reads_under_5_ppm():
    # the start pattern of 1/17 on its scaled modulus ends near cycle 272
    ring = locked_record(16, 1, 17, 3000)
    freqs = [settle.block_figures(ring[:end])["freq_err_ppm"] for end in range(600, 3001, 10)]
    assert max(freqs) < 5.0
    holds = [settle.block_figures(ring[:end])["hold_ps"] for end in range(600, 3001, 10)]
    assert max(holds) < 2.0


def test_garbled_block_input_fails():
    with pytest.raises(settle.SettleError):
        settle.block_figures(np.zeros(89))
    broken = np.zeros(200)
    broken[150] = np.inf
    with pytest.raises(settle.SettleError):
        settle.block_figures(broken)
    with pytest.raises(settle.SettleError):
        settle.block_figures(np.zeros(200), span=100, block=30)
    with pytest.raises(settle.SettleError):
        settle.block_figures(np.zeros((100, 2)))
    with pytest.raises(settle.SettleError):
        settle.block_figures("not a record")


# ---------------------------------------------------------------- stop rule

def phase_hits(depth=21.6e-12):
    """A record whose ring jumps back by `depth` and later forward again: the block estimator
    reads +15 ppm, then zero with no hold step, then -15 ppm, ten cycles apart."""
    record = np.zeros(400)
    record[:205] = depth
    record[305:] = depth
    return record


def test_zero_crossing_does_not_stop_the_run():
    record = phase_hits()
    stop = settle.TwoCheckStop()
    checks = [(end, settle.block_figures(record[:end])) for end in (290, 300, 310)]
    signs = [figures["freq_err_signed_ppm"] for _, figures in checks]
    assert signs[0] > 10 and abs(signs[1]) < 1e-6 and signs[2] < -10
    # the middle check alone passes, so a one-check rule would stop there
    assert stop.passes(checks[1][1])
    assert [stop.check(end * T_REF, figures) for end, figures in checks] == [False, False, False]


def test_two_passing_checks_stop_and_a_failure_restarts():
    stop = settle.TwoCheckStop()
    sequence = [(12, 0.5), (4, 0.5), (3, 2.5), (3, 0.5), (2, 0.5)]
    results = [stop.check(i * 40e-9, figures_at(*values)) for i, values in enumerate(sequence)]
    assert results == [False, False, False, False, True]


def test_each_limit_on_its_own():
    stop = settle.TwoCheckStop(freq_limit_ppm=10, hold_limit_ps=2)
    assert stop.passes(figures_at(-9.9, 1.9))
    assert not stop.passes(figures_at(10.1, 0.1))
    assert not stop.passes(figures_at(0.1, 2.1))


def test_checks_closer_than_the_spacing_fail():
    stop = settle.TwoCheckStop()
    stop.check(0.0, figures_at(1, 0.1))
    with pytest.raises(settle.SettleError):
        stop.check(20e-9, figures_at(1, 0.1))


def test_garbled_figures_fail():
    stop = settle.TwoCheckStop()
    with pytest.raises(settle.SettleError):
        stop.check(0.0, {"freq_err_ppm": 1.0})
    with pytest.raises(settle.SettleError):
        stop.check(0.0, figures_at(float("nan"), 0.1))


def test_log_line_names_the_estimator():
    stop = settle.TwoCheckStop()
    figures = settle.block_figures(np.zeros(90))
    line = stop.log_line(1.5e-6, figures)
    assert "block means of 30 cycles over 90" in line and "1.500 us" in line
