"""The window comparator bench's measurements on ideal hysteretic comparators with known trips."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vmon  # noqa: E402
from flam_bench import BenchError  # noqa: E402

VDD = 0.7
START, TURN, STOP = 100e-9, 1100e-9, 2100e-9


def triangle():
    """vtune from 0.2 to 0.8 of VDD and back, 0.42 mV a ns, with 1 ps points."""
    time = np.linspace(0, 2200e-9, 220001)
    ramp = np.interp(time, [0, START, TURN, STOP, 2200e-9], [0.14, 0.14, 0.56, 0.14, 0.14])
    return time, ramp


def comparator(ramp, release, assert_level, asserts_on_rise):
    """Output of an ideal comparator with hysteresis: asserted beyond assert_level, released
    on the way back at release."""
    state = (ramp[0] > assert_level) if asserts_on_rise else (ramp[0] < assert_level)
    out = np.empty_like(ramp)
    for i, value in enumerate(ramp):
        if asserts_on_rise:
            state = value > assert_level if not state else value > release
        else:
            state = value < assert_level if not state else value < release
        out[i] = VDD if state else 0.0
    return out


def test_low_comparator_trips():
    time, ramp = triangle()
    out = comparator(ramp, release=0.218, assert_level=0.202, asserts_on_rise=False)
    up, down, extra = vmon.sweep_trips(time, ramp, out, VDD, START, TURN, STOP, False)
    assert up == pytest.approx(0.218, abs=1e-5)
    assert down == pytest.approx(0.202, abs=1e-5)
    assert extra == 0


def test_high_comparator_trips():
    time, ramp = triangle()
    out = comparator(ramp, release=0.48, assert_level=0.50, asserts_on_rise=True)
    up, down, extra = vmon.sweep_trips(time, ramp, out, VDD, START, TURN, STOP, True)
    assert up == pytest.approx(0.50, abs=1e-5)
    assert down == pytest.approx(0.48, abs=1e-5)
    assert extra == 0


def test_trip_is_the_ramp_not_the_ripple():
    time, ramp = triangle()
    rippled = ramp + 3e-3 * np.sin(2 * np.pi * 250e6 * time)
    out = comparator(rippled, release=0.48, assert_level=0.50, asserts_on_rise=True)
    up, down, extra = vmon.sweep_trips(time, ramp, out, VDD, START, TURN, STOP, True)
    # the ripple's peak reaches the level first, so the ramp trips up to 3 mV early
    assert 0.497 <= up <= 0.5
    assert 0.48 <= down <= 0.483
    assert extra == 0


def test_swapped_polarity_fails():
    time, ramp = triangle()
    out = comparator(ramp, release=0.218, assert_level=0.202, asserts_on_rise=False)
    with pytest.raises(BenchError, match="wrong way"):
        vmon.sweep_trips(time, ramp, out, VDD, START, TURN, STOP, True)


def test_chatter_is_counted():
    time, ramp = triangle()
    out = comparator(ramp, release=0.218, assert_level=0.202, asserts_on_rise=False)
    # one extra pulse on the way down, after the assert: two extra crossings
    out[(time > 2000e-9) & (time < 2001e-9)] = 0.0
    up, down, extra = vmon.sweep_trips(time, ramp, out, VDD, START, TURN, STOP, False)
    assert extra == 2
    assert down == pytest.approx(0.202, abs=1e-5)


def test_no_trip_fails():
    time, ramp = triangle()
    with pytest.raises(BenchError, match="no trip"):
        vmon.sweep_trips(time, ramp, np.zeros_like(ramp), VDD, START, TURN, STOP, True)


def test_garbled_inputs_fail():
    time, ramp = triangle()
    out = comparator(ramp, release=0.48, assert_level=0.50, asserts_on_rise=True)
    broken = out.copy()
    broken[5000] = np.nan
    with pytest.raises(BenchError):
        vmon.sweep_trips(time, ramp, broken, VDD, START, TURN, STOP, True)
    with pytest.raises(BenchError):
        vmon.sweep_trips(time, ramp, out[:-10], VDD, START, TURN, STOP, True)
    with pytest.raises(BenchError):
        vmon.sweep_trips(time, ramp, out, VDD, START, TURN, 3e-6, True)


def sample(low, high, chatter=0):
    return {"low": (low[0], low[1], 0), "high": (high[0], high[1], 0), "chatter": chatter}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    samples = [sample((0.22, 0.20), (0.50, 0.48), 0), sample((0.23, 0.19), (0.52, 0.47), 3)][::order]
    figures = vmon.summary(samples, VDD)
    assert figures["low_trip_min_frac"] == pytest.approx(0.19 / VDD)
    assert figures["low_trip_max_frac"] == pytest.approx(0.23 / VDD)
    assert figures["high_trip_min_frac"] == pytest.approx(0.47 / VDD)
    assert figures["high_trip_max_frac"] == pytest.approx(0.52 / VDD)
    assert figures["hysteresis_min_mv"] == pytest.approx(20.0)
    assert figures["hysteresis_max_mv"] == pytest.approx(50.0)
    assert figures["chatter"] == 3


def test_summary_needs_samples():
    with pytest.raises(BenchError):
        vmon.summary([], VDD)


CELL = """.subckt flam_vmon vdd vss en vtune vwl vwh low high
Na a vtune t vss nmos_rvt nfin=1
Rb t vss 1k
Nc b vwl t vss nmos_rvt nfin=1
.ends flam_vmon
"""


def test_offsets_on_every_device():
    text, offsets = vmon.sample_netlist(CELL, 3)
    assert len(offsets) == 2
    assert text.count("delvtrand=") == 2
    assert "Rb t vss 1k\n" in text
    again, same = vmon.sample_netlist(CELL, 3)
    assert same == offsets
    nominal, none = vmon.sample_netlist(CELL, None)
    assert none == [] and "delvtrand" not in nominal


def test_netlist_faults_fail():
    with pytest.raises(BenchError):
        vmon.sample_netlist(CELL.replace("flam_vmon", "nokit_cell"), 1)
    with pytest.raises(BenchError):
        vmon.sample_netlist(CELL.replace(".ends flam_vmon\n", ""), 1)
    with pytest.raises(BenchError):
        vmon.sample_netlist(CELL.replace("nfin=1\nRb", "nfin=1 delvtrand=0.01\nRb"), 1)


def test_sweep_is_slow_through_each_window():
    points, start, turn, stop = vmon.sweep_points(VDD)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert points[-1] == (stop, vmon.START)
    assert dict((f, t) for t, f in points if t <= turn)[vmon.TOP] == turn
    window = dict((f, t) for t, f in points if start <= t <= turn)
    slow = (window[vmon.LOW_WINDOW[1]] - window[vmon.LOW_WINDOW[0]])
    assert slow == pytest.approx((vmon.LOW_WINDOW[1] - vmon.LOW_WINDOW[0]) * VDD / vmon.SLOW_V_PER_S)


def test_ripple_source_through_r3_and_c3():
    # 8.8 kOhm and 0.3 pF: a pole at 60.3 MHz, so 250 MHz is 4.27 times weaker on vtune
    assert vmon.ripple_source(1.0, 1.0) == pytest.approx(3e-3 * 4.266, rel=1e-3)
    assert vmon.ripple_source(1.15, 1.15) > vmon.ripple_source(0.85, 0.85)


def test_junctions_follow_the_fins():
    # 2 fins: 2 * 27 nm * 37 nm of area, 2 * 27 nm + 2 * 37 nm of perimeter
    text = vmon.junctions(2)
    assert "adej=1.998e-15" in text and "asej=1.998e-15" in text
    assert "pdej=1.28e-07" in text and "psej=1.28e-07" in text
    assert vmon.junctions(1) != text
    for garbled in (0, -1, 1.5, "2"):
        with pytest.raises(BenchError):
            vmon.junctions(garbled)


def test_loads_carry_junctions_and_fan_out(tmp_path):
    params = {"vdd": VDD, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}
    text = vmon.deck(tmp_path / "header.sp", tmp_path / "cells.sp", params, "0.2n", "run.raw")
    loads = [line for line in text.splitlines() if line.startswith(("Nlow_", "Nhigh_"))]
    assert len(loads) == 4
    assert all("adej=" in line and "psej=" in line for line in loads)
    assert "Clow_load low_load 0 {10f*cscale}" in text
    assert "Chigh_load high_load 0 {10f*cscale}" in text
