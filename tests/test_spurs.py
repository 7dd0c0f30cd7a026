import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise, spurs  # noqa: E402
from model.params import Filter, Loop, ModelError, Pump, Ring  # noqa: E402

F_REF = 250e6
COUNT = spurs.RECORD_CYCLES
FILTER = Filter(r1=5.5e3, c1=44e-12, c2=1.25e-12, r3=8.8e3, c3=0.3e-12)
MISMATCH = 0.2625


def floor_sigma(level):
    """Standard deviation of white phase noise whose flat-top bins read `level` dBc (mean
    power) in a record of 2^14 cycles."""
    return np.sqrt(10 ** (level / 10) * (1 << 14) / spurs.noise_bandwidth(1 << 14, "flattop"))


def tone(level, frequency, phase=0.3, count=COUNT):
    """A phase tone whose sidebands read `level` dBc, frequency in cycles a sample."""
    return 2 * 10 ** (level / 20) * np.cos(2 * np.pi * frequency * np.arange(count) + phase)


def lines_near(spectrum, frequency):
    return [line for line in spectrum.lines if abs(line.frequency - frequency * F_REF) < 3 * spectrum.bin_width]


def design_loop(channel, mismatch=0.0, t_off=0.0, width=0.5e-9, icp=48e-6):
    n, k, m = channel
    ratio = n + k / m
    sink = dict(sink_current=t_off * icp / width, sink_width=width) if t_off else {}
    pump = Pump.flat(icp, mismatch, reset_pulse=55e-12, **sink)
    return Loop(ratio, Ring(ratio * F_REF, 0.35, 2.0e9), pump, FILTER)


# ---------------------------------------------------------------- lines in a floor

def test_line_in_a_floor_is_reported_within_a_db():
    rng = np.random.default_rng(1)
    frequency = 0.0813
    record = tone(-40, frequency) + floor_sigma(-45) * rng.normal(size=COUNT)
    spectrum = spurs.find_lines(record, F_REF)
    found = lines_near(spectrum, frequency)
    assert len(found) == 1
    assert found[0].level == pytest.approx(-40, abs=1)
    assert spectrum.lines == (found[0],)


def test_line_in_a_floor_over_seeds_and_frequencies():
    errors = []
    for seed in range(8):
        rng = np.random.default_rng(100 + seed)
        frequency = rng.uniform(0.01, 0.49)
        record = tone(-40, frequency, rng.uniform(0, 2 * np.pi)) + floor_sigma(-45) * rng.normal(size=COUNT)
        found = lines_near(spurs.find_lines(record, F_REF), frequency)
        assert len(found) == 1
        errors.append(found[0].level + 40)
    assert np.sqrt(np.mean(np.square(errors))) < 0.75
    assert np.max(np.abs(errors)) < 1.5


@pytest.mark.parametrize("seed", [2, 3, 4, 5])
def test_a_floor_alone_gives_no_line(seed):
    record = floor_sigma(-40) * np.random.default_rng(seed).normal(size=COUNT)
    assert spurs.find_lines(record, F_REF).lines == ()


def test_half_an_amplitude_reads_six_db_lower():
    rng = np.random.default_rng(6)
    noise_part = floor_sigma(-60) * rng.normal(size=COUNT)
    strong = lines_near(spurs.find_lines(tone(-40, 0.2) + noise_part, F_REF), 0.2)
    weak = lines_near(spurs.find_lines(tone(-40, 0.2) / 2 + noise_part, F_REF), 0.2)
    assert strong[0].level - weak[0].level == pytest.approx(20 * np.log10(2), abs=0.2)


def test_a_line_reads_alike_on_and_between_bins():
    quiet = floor_sigma(-120) * np.random.default_rng(7).normal(size=COUNT)
    for bins in (20000.0, 20000.5, 20000.25):
        spectrum = spurs.find_lines(tone(-50, bins / COUNT) + quiet, F_REF)
        assert len(spectrum.lines) == 1
        assert spectrum.lines[0].level == pytest.approx(-50, abs=0.05)
        assert spectrum.lines[0].frequency == pytest.approx(bins * F_REF / COUNT, abs=0.05 * F_REF / COUNT)


def test_a_tone_in_one_half_only_is_no_line():
    # it reads 6 dB down over the whole record and 3 dB down averaged over the halves
    record = tone(-40, 0.15)
    record[COUNT // 2:] = 0.0
    rng = np.random.default_rng(8)
    record = record + floor_sigma(-70) * rng.normal(size=COUNT)
    assert lines_near(spurs.find_lines(record, F_REF), 0.15) == []
    held = tone(-40, 0.15) + floor_sigma(-70) * rng.normal(size=COUNT)
    assert len(lines_near(spurs.find_lines(held, F_REF), 0.15)) == 1


def test_lines_below_the_reach_are_not_judged():
    # the half record resolves 8 of its bins and more, so 8 kHz lies below the reach
    quiet = floor_sigma(-100) * np.random.default_rng(17).normal(size=COUNT)
    spectrum = spurs.find_lines(tone(-30, 8e3 / F_REF) + tone(-30, 40e3 / F_REF) + quiet, F_REF)
    assert spectrum.reach == pytest.approx(8 * F_REF / (COUNT // 2))
    assert [round(line.frequency / 1e3) for line in spectrum.lines] == [40]


def test_garbled_records_fail():
    good = np.random.default_rng(9).normal(size=COUNT)
    broken = good.copy()
    broken[1000] = np.nan
    with pytest.raises(ModelError):
        spurs.find_lines(broken, F_REF)
    with pytest.raises(ModelError):
        spurs.find_lines(good[:-1], F_REF)
    with pytest.raises(ModelError):
        spurs.find_lines(good[:4096], F_REF)
    with pytest.raises(ModelError):
        spurs.find_lines(good.reshape(2, -1), F_REF)


# ---------------------------------------------------------------- the floor as a density

def test_floor_of_white_noise_is_its_density():
    sigma = 1e-3
    spectrum = spurs.find_lines(sigma * np.random.default_rng(10).normal(size=COUNT), F_REF)
    f = np.logspace(5, np.log10(120e6), 30)
    density = spurs.floor_psd(spectrum, f)
    # white phase of variance sigma^2 has the one-sided density 2 sigma^2 / f_ref
    assert np.median(density) == pytest.approx(2 * sigma ** 2 / F_REF, rel=0.05)
    assert np.all(np.abs(10 * np.log10(density / (2 * sigma ** 2 / F_REF))) < 1.5)


def test_floor_leaves_out_the_lines():
    rng = np.random.default_rng(11)
    sigma = 1e-3
    spectrum = spurs.find_lines(sigma * rng.normal(size=COUNT) + tone(-40, 0.1), F_REF)
    density = spurs.floor_psd(spectrum, np.array([0.1 * F_REF]))
    assert density[0] == pytest.approx(2 * sigma ** 2 / F_REF, rel=0.2)


def test_garbled_floor_request_fails():
    spectrum = spurs.find_lines(np.random.default_rng(12).normal(size=COUNT), F_REF)
    for f in (np.array([0.0, 1e6]), np.array([1e6, 200e6]), np.array([np.nan])):
        with pytest.raises(ModelError):
            spurs.floor_psd(spectrum, f)


def test_floor_of_the_run_agrees_with_the_linear_modulator_noise():
    # With a matched pump the floor is the modulator's own shaped noise through the loop. Below
    # about 3 MHz the run's floor lies above the linear estimate, where both are far below the
    # in-band peak, so the comparison starts at 5 MHz.
    channel = (20, 12345, 2 ** 20 - 1)
    loop = design_loop(channel)
    spectrum, _ = spurs.fractional_spur(loop, channel)
    f = np.array([5e6, 10e6, 20e6, 50e6, 100e6])
    ratio = 10 * np.log10(spurs.floor_psd(spectrum, f) / noise.modulator(loop, f))
    assert np.all(np.abs(ratio) < 1.5)


# ---------------------------------------------------------------- channels and the worst

def test_record_length_follows_the_offsets_in_the_band():
    assert spurs.record_cycles((20, 1, 3), F_REF) == COUNT
    assert spurs.record_cycles((18, 1, 2 ** 20), F_REF) == COUNT
    # the second harmonic of 262144/524309 sits 10.0 kHz off the carrier
    assert spurs.record_cycles((21, 262144, 524309), F_REF) == 2 * COUNT
    offsets = spurs.offset_harmonics((21, 262144, 524309), F_REF)
    assert offsets[1] == pytest.approx(F_REF * 21 / 524309, rel=1e-9)
    assert spurs.offset_harmonics((20, 4, 13), F_REF)[:3] == pytest.approx(
        [F_REF * 4 / 13, F_REF * 5 / 13, F_REF * 1 / 13])


def synthetic_run(channel, level, floor_sigma_value, seed, mismatch=0.1, reference=-70.0):
    rng = np.random.default_rng(seed)
    record = floor_sigma_value * rng.normal(size=COUNT)
    if level is not None:
        record = record + tone(level, 0.05)
    return spurs.ChannelRun(channel, mismatch, spurs.find_lines(record, F_REF), reference)


def test_worst_line_and_floor_in_either_order():
    quiet = synthetic_run((20, 1, 3), -50, 1e-4, 13)
    loud = synthetic_run((17, 1, 7), -44, 1e-5, 14)
    noisy = synthetic_run((18, 1, 2 ** 20), None, 1e-3, 15)
    for runs in ([quiet, loud, noisy], [noisy, loud, quiet]):
        run, line = spurs.worst_line(runs)
        assert run is loud and line.level == pytest.approx(-44, abs=0.5)
        assert spurs.worst_floor(runs) is noisy
    assert spurs.worst_line([noisy]) == (None, None)
    with pytest.raises(ModelError):
        spurs.worst_floor([])


def test_unresolved_harmonics_are_named():
    run = synthetic_run((21, 262144, 524309), None, 1e-4, 16)
    assert [harmonic for harmonic, _ in spurs.unresolved(run)] == [2]


# ---------------------------------------------------------------- the pump's offset sink

def test_sink_off_with_mismatch_makes_a_line_near_an_integer():
    channel = (16, 1000, 1001)
    off, _ = spurs.fractional_spur(design_loop(channel, MISMATCH), channel)
    line = off.largest()
    assert line.level > -35
    assert line.frequency == pytest.approx(F_REF / 1001, rel=0.01)
    on, errors = spurs.fractional_spur(design_loop(channel, MISMATCH, t_off=0.8e-9), channel)
    assert on.largest() is None or on.largest().level < -60
    assert spurs.reference_spur(design_loop(channel, MISMATCH, t_off=0.8e-9), errors) < -45


def test_reference_line_over_cycles_equals_the_static_one_for_a_steady_error():
    loop = design_loop((20, 1, 3), MISMATCH, t_off=0.8e-9)
    error = spurs.lock_error(loop)
    assert spurs.reference_spur(loop, np.full(50, error)) == pytest.approx(spurs.reference_spur(loop), abs=1e-9)
    # edges that wander average part of the harmonic away
    wander = error + 0.3e-9 * np.sin(np.arange(64))
    assert spurs.reference_spur(loop, wander) != pytest.approx(spurs.reference_spur(loop), abs=0.1)
    with pytest.raises(ModelError):
        spurs.reference_spur(loop, np.array([error, np.nan]))
    with pytest.raises(ModelError):
        spurs.reference_spur(loop, np.array([]))


# ---------------------------------------------------------------- the model bench's spur part

def bench_module():
    import importlib.util
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench_for_spurs", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_measured_sink_sets_each_trims_t_off():
    model_bench = bench_module()
    grid = (0.2, 0.5)
    curves = [(grid, (i, i), (i, i)) for i in (4e-6 * (8 + trim) for trim in range(8))]
    # 27 fC at trim 0 (32 uA) and 50.4 fC at trim 7 (60 uA): t_off 0.84 ns at every trim
    sink = {0: (26.88e-15, 0.85e-9, 0.0), 7: (50.4e-15, 0.85e-9, 0.0)}
    pumps = model_bench.with_sinks(curves, sink, 55e-12)
    for pump in pumps:
        assert pump.offset_time(0.35) == pytest.approx(0.84e-9, rel=1e-9)
        assert pump.sink_width == pytest.approx(0.85e-9)
    # a sink that takes no charge in lock leaves the pump without one
    dead = model_bench.with_sinks(curves, {0: (0.0, 0.85e-9, 0.0), 7: (0.0, 0.85e-9, 0.0)}, 55e-12)
    assert all(pump.offset_time(0.35) == 0 and pump.sink_width == 0 for pump in dead)


def test_spur_figures_take_the_larger_of_line_and_reference(capsys):
    model_bench = bench_module()
    loud = synthetic_run((17, 1, 7), -44, 1e-5, 14, reference=-60.0)
    quiet = synthetic_run((20, 1, 3), None, 1e-4, 13, reference=-52.0)
    for runs in ([loud, quiet], [quiet, loud]):
        figures = model_bench.report_spurs(runs)
        assert figures["frac_spur_dbc"] == pytest.approx(-44, abs=0.5)
        assert figures["ref_spur_dbc"] == -52.0
        assert figures["spur_dbc"] == figures["frac_spur_dbc"]
    figures = model_bench.report_spurs([quiet])
    assert "frac_spur_dbc" not in figures
    assert figures["spur_dbc"] == -52.0
    assert "worst channel 17 + 1/7" in capsys.readouterr().out
