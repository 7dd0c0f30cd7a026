"""The offset bench's spread and settling measurements on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bias_mc  # noqa: E402
import flam_bench as fb  # noqa: E402

WINDOW = 200e-9
TIME = np.linspace(0, 600e-9, 1201)


def test_spread_known_answer():
    assert bias_mc.spread_pct([4.2e-6, 3.9e-6, 4.0e-6], 4e-6) == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[4.4e-6, 3.8e-6], [3.8e-6, 4.4e-6]])
def test_spread_takes_the_larger_deviation_in_either_order(values):
    assert bias_mc.spread_pct(values, 4e-6) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[3.4e-6, 4.2e-6], [4.2e-6, 3.4e-6]])
def test_spread_counts_a_low_current_as_much_as_a_high_one(values):
    assert bias_mc.spread_pct(values, 4e-6) == pytest.approx(15.0)


def test_spread_is_against_the_nominal_not_the_mean():
    # twice the nominal is 100 %, not the 33 % a mean of the samples would give
    assert bias_mc.spread_pct([8e-6, 4e-6], 4e-6) == pytest.approx(100.0)


@pytest.mark.parametrize("values, nominal", [
    ([], 4e-6),
    ([4e-6, float("nan")], 4e-6),
    ([4e-6], 0.0),
    ([4e-6], -4e-6),
])
def test_spread_rejects_garbled_input(values, nominal):
    with pytest.raises(fb.BenchError):
        bias_mc.spread_pct(values, nominal)


def settling(tau):
    return 4e-6 * (1 - np.exp(-TIME / tau))


def test_settled_current():
    # 10 ns: within 1e-15 of its final value over the window
    assert bias_mc.is_settled(TIME, settling(10e-9), WINDOW, 0.01)


def test_slow_rise_is_not_settled():
    # 100 ns: 4e-6 * (exp(-4) - exp(-6)) = 1.6 % of the current across the window
    assert not bias_mc.is_settled(TIME, settling(100e-9), WINDOW, 0.01)


@pytest.mark.parametrize("amplitude, expected", [(0.004, True), (0.006, False)])
def test_oscillation_against_the_tolerance(amplitude, expected):
    # peak to peak is twice the amplitude: 0.8 % passes a 1 % tolerance, 1.2 % fails
    current = 4e-6 * (1 + amplitude * np.sin(2 * np.pi * TIME / 175e-9))
    assert bias_mc.is_settled(TIME, current, WINDOW, 0.01) is expected


def test_only_the_last_window_counts():
    # an oscillation that stops 250 ns before the end is settled
    current = 4e-6 * (1 + 0.2 * np.sin(2 * np.pi * TIME / 175e-9) * (TIME < 350e-9))
    assert bias_mc.is_settled(TIME, current, WINDOW, 0.01)
    # one that starts 150 ns before the end is not
    current = 4e-6 * (1 + 0.2 * np.sin(2 * np.pi * TIME / 175e-9) * (TIME > 450e-9))
    assert not bias_mc.is_settled(TIME, current, WINDOW, 0.01)


def test_dead_sink_is_not_settled():
    assert not bias_mc.is_settled(TIME, np.zeros_like(TIME), WINDOW, 0.01)


@pytest.mark.parametrize("time, current", [
    (TIME, settling(10e-9)[:-1]),
    (TIME[:400], settling(10e-9)[:400]),
    (TIME, np.where(TIME > 500e-9, np.nan, 4e-6)),
    (np.linspace(0, 600e-9, 12), np.full(12, 4e-6)),
])
def test_settled_rejects_garbled_input(time, current):
    with pytest.raises(fb.BenchError):
        bias_mc.is_settled(time, current, WINDOW, 0.01)


def test_bench_without_signoff_inputs_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(fb.BenchError):
        bias_mc.main()


def test_deck_reads_both_sinks_and_ends_with_its_mark():
    text = bias_mc.deck("header.sp", "cells.sp", "out.dat", 600e-9, 0.5e-9, "")
    assert "wrdata out.dat i(vpump) i(vring)" in text
    assert fb.DONE_MARK in text
    assert "Xbias vdd 0 en iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias" in text
