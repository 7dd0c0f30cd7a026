import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure as lm  # noqa: E402
from flam_bench import BenchError  # noqa: E402


def divided(ratios, period=200e-12, delay=35e-12, jitter=0.0, seed=1):
    rng = np.random.default_rng(seed)
    total = sum(ratios) + 40
    clock = np.arange(total) * period + rng.normal(0, jitter, total)
    launch = np.cumsum([5] + list(ratios))
    return clock, clock[launch] + delay


@pytest.mark.parametrize("delay", [35e-12, 190e-12, 230e-12, 405e-12])
def test_cycle_counts_known_ratios(delay):
    ratios = [20, 21, 19, 13, 28, 16, 15, 20]
    clock, fb = divided(ratios, delay=delay, jitter=1e-12)
    counts, _ = lm.cycle_counts(clock, fb)
    assert list(counts) == ratios


def test_cycle_counts_catch_a_miscount():
    ratios = [20, 21, 19, 20]
    clock, fb = divided(ratios)
    fb[2] += 200e-12
    counts, _ = lm.cycle_counts(clock, fb)
    assert list(counts) == [20, 22, 18, 20]
    with pytest.raises(BenchError):
        lm.cycle_counts(clock[:1], fb)


def test_pair_edges_sign_and_window():
    ref = np.arange(5) * 4e-9
    fb = ref + np.array([100e-12, -50e-12, 0, 3e-9, 20e-12])
    times, error = lm.pair_edges(ref, fb, 4e-9)
    # the fourth reference edge has no feedback edge within half a period and is dropped
    assert error == pytest.approx([100e-12, -50e-12, 0, 20e-12])
    assert list(times) == pytest.approx([0, 4e-9, 8e-9, 16e-9])


def test_sample_code_bit_order():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 0.7), np.zeros(2), np.full(2, 0.7), np.zeros(2), np.full(2, 0.7)]
    assert list(lm.sample_code(time, bits, [0.5], 0.7)) == [21]
    bits[1] = np.full(2, 0.35)
    with pytest.raises(BenchError):
        lm.sample_code(time, bits, [0.5], 0.7)


def test_modulator_phase_exact():
    phase = lm.modulator_phase([20, 21, 20, 20, 21, 20], 20, 1, 3)
    assert phase[-1] == 0 and phase[1] == Fraction(-1, 3) and phase[2] == Fraction(1, 3)


def test_net_charges_and_sign_check():
    time = np.linspace(0, 4, 401)
    charge = np.where(time < 1.5, 0.0, 2.0) + np.where(time < 2.5, 0.0, -5.0)
    assert lm.net_charges(time, charge, [1, 2, 3]) == pytest.approx([2, -5])
    assert lm.sign_check([1e-11, -2e-11, 1e-13], [2, -5, -1], 1e-12) == (2, 2)
    assert lm.sign_check([1e-11, -2e-11], [-2, -5], 1e-12) == (2, 1)
    with pytest.raises(BenchError):
        lm.sign_check([1e-11], [1, 2], 1e-12)


def test_frequency_error_known_answer():
    edges = np.arange(10001) / 5.0001e9
    assert lm.frequency_error_ppm(edges, 1e-7, 1.9e-6, 5e9) == pytest.approx(20, abs=0.01)
    assert lm.frequency_error_ppm(edges, 1e-7, 1.9e-6, 2.5e9) == pytest.approx(1000040, rel=1e-6)
    with pytest.raises(BenchError):
        lm.frequency_error_ppm(edges, 0, 3e-6, 5e9)
