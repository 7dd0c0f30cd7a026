import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channels, events, linear, mash, match, noise, spurs  # noqa: E402
from model.params import Filter, Loop, ModelError, Pump, Ring  # noqa: E402

FILTER = Filter(r1=5.5e3, c1=44e-12, c2=1.25e-12, r3=8.8e3, c3=0.3e-12)
F_OUT = (20 + 1 / 3) * 250e6


def design_loop(icp=48e-6, kvco=2.0e9, mismatch=0.0, **pump):
    return Loop(F_OUT / 250e6, Ring(F_OUT, 0.35, kvco), Pump.flat(icp, mismatch, **pump), FILTER)


def bench_module(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(f"{name}_bench_under_test", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- linear loop

def second_order(icp=50e-6, kvco=2e9, n=20.0, r1=6.7e3, c1=36e-12, f_ref=1e15):
    """R1 C1 alone: C2 and C3 too small, R3 too low to matter, and no sampling delay."""
    lf = Filter(r1=r1, c1=c1, c2=1e-20, r3=1e-6, c3=1e-20)
    return Loop(n, Ring(n * 250e6, 0.35, kvco), Pump.flat(icp), lf, f_ref=f_ref)


def textbook(icp=50e-6, kvco=2e9, n=20.0, r1=6.7e3, c1=36e-12):
    gain = icp * kvco / (n * c1)
    tau = r1 * c1
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * tau))


def test_second_order_bandwidth_and_margin():
    bandwidth, margin = linear.bandwidth_and_margin(second_order())
    expected_bandwidth, expected_margin = textbook()
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_sampling_delay_takes_its_share_of_the_period():
    free = linear.bandwidth_and_margin(second_order())
    sampled = linear.bandwidth_and_margin(second_order(f_ref=250e6))
    assert sampled[0] == pytest.approx(free[0], rel=1e-6)
    assert free[1] - sampled[1] == pytest.approx(180 * free[0] / 250e6, rel=1e-3)


def test_bandwidth_follows_pump_current():
    low = linear.unity_gain(second_order(icp=25e-6, r1=20e3))
    high = linear.unity_gain(second_order(icp=50e-6, r1=20e3))
    assert high / low == pytest.approx(2, rel=0.05)


def test_impedance_matches_state_space():
    a, b = FILTER.state_space()
    for f in (1e5, 4e6, 250e6):
        s = 2j * np.pi * f
        direct = np.linalg.solve(s * np.eye(3) - a, b)[2]
        assert FILTER.impedance(s) == pytest.approx(direct, rel=1e-9)


def test_design_point_margin():
    bandwidth, margin = linear.bandwidth_and_margin(design_loop())
    assert 3.5e6 < bandwidth < 4.5e6
    assert 58 < margin < 66


# ---------------------------------------------------------------- trim and band

def test_choose_trim_brackets_the_design_gain():
    ratio = channels.N_DESIGN
    currents = [4e-6 * (8 + trim) for trim in range(8)]
    # at the design gain the 12-unit trim (t = 4) is exact; twice the gain asks the least current
    assert channels.choose_trim(currents, channels.KVCO_DESIGN, ratio) == 4
    assert channels.choose_trim(currents, 2 * channels.KVCO_DESIGN, ratio) == 0
    assert channels.choose_trim(currents, 0.5 * channels.KVCO_DESIGN, ratio) == 7
    assert channels.choose_trim(currents[::-1], channels.KVCO_DESIGN, ratio) == 3


def test_band_search_takes_the_closer_straddling_band_either_way():
    # bands 3 % apart from 3 GHz at vmid; band 17 is 4.959 GHz, band 18 5.108 GHz
    def rising(band):
        return 3e9 * 1.03 ** band
    assert channels.search_band(rising, 5.0e9) == 17
    assert channels.search_band(rising, 5.09e9) == 18
    assert channels.search_band(rising, 2.0e9) == 0
    assert channels.search_band(rising, 30e9) == 31
    # unequal neighbours in the other order: the search must still end on the closer one
    assert channels.search_band(lambda band: 3e9 * 1.03 ** band + (0.1e9 if band == 17 else 0), 5.0e9) == 17


def test_trim_moves_the_right_way():
    currents = [32e-6 + 4e-6 * t for t in range(8)]
    assert channels.choose_trim(currents, 1.5e9, 20) > channels.choose_trim(currents, 2.5e9, 20)


def test_band_choice_takes_the_nearest_either_order():
    bands = [channels.Band(b, (0.2, 0.35, 0.5), (f * 0.94, f, f * 1.06)) for b, f in ((3, 4.9e9), (4, 5.2e9))]
    assert channels.choose_band(bands, 0.35, 5.0e9).number == 3
    assert channels.choose_band(bands[::-1], 0.35, 5.0e9).number == 3
    assert channels.choose_band(bands, 0.35, 5.1e9).number == 4


def test_lock_point_and_gain_of_a_line():
    band = channels.Band(1, (0.2, 0.35, 0.5), (4.7e9, 5.0e9, 5.3e9))
    vtune, gain = band.lock_point(5.1e9)
    assert vtune == pytest.approx(0.4)
    assert gain == pytest.approx(2e9)


def test_garbled_band_fails():
    with pytest.raises(ModelError):
        channels.Band(1, (0.2, 0.35, 0.5), (5.0e9, 4.9e9, 5.3e9))
    with pytest.raises(ModelError):
        channels.Band(1, (0.2, 0.35, 0.5), (4.7e9, 5.0e9, 5.3e9)).lock_point(6e9)


def test_sweep_picks_the_worst_in_either_order():
    bands = [channels.Band(b, (0.2, 0.275, 0.35, 0.425, 0.5), tuple(f * np.array([0.92, 0.96, 1, 1.04, 1.08])))
             for b, f in enumerate((4.0e9, 4.4e9, 4.8e9, 5.3e9, 5.8e9, 6.2e9))]
    pumps = [Pump.flat(32e-6 + 4e-6 * t) for t in range(8)]
    targets = np.array([4.1e9, 5.9e9, 5.0e9])
    forward = channels.sweep(bands, 0.35, pumps, FILTER, 0.1, targets=targets)
    backward = channels.sweep(bands, 0.35, pumps, FILTER, 0.1, targets=targets[::-1])
    for first, second in zip(forward[:3], backward[:3]):
        assert first["bandwidth"] == second["bandwidth"]
    assert forward[0]["bandwidth"] < forward[1]["bandwidth"]
    # a larger current spread widens the spread of bandwidths
    wide = channels.sweep(bands, 0.35, pumps, FILTER, 0.3, targets=targets)
    assert wide[0]["bandwidth"] < forward[0]["bandwidth"] < forward[1]["bandwidth"] < wide[1]["bandwidth"]


# ---------------------------------------------------------------- event-driven run

def test_locks_with_the_reference_leading_by_t_off():
    icp = 40e-6
    loop = design_loop(icp, sink_current=icp, sink_width=0.8e-9, reset_pulse=55e-12)
    record = events.simulate(loop, [20, 21, 20] * 300, 0.3e-9)
    assert np.mean(record.errors[-90:]) == pytest.approx(0.8e-9, abs=2e-12)
    assert spurs.lock_error(loop) == pytest.approx(0.8e-9, abs=1e-13)
    # the largest t_off, 1.2 ns, with a pulse near the transistor sink's 0.87 ns
    wide = design_loop(icp, sink_current=icp * 1.2 / 0.87, sink_width=0.87e-9, reset_pulse=55e-12)
    assert spurs.lock_error(wide) == pytest.approx(1.2e-9, abs=1e-13)


def test_mismatch_sets_the_static_phase():
    # up 10 % strong: a short up pulse against the reset pulse, so feedback arrives early
    loop = Loop(20.0, Ring(5e9, 0.35, 2e9), Pump.flat(40e-6, 0.1, reset_pulse=50e-12), FILTER)
    error = spurs.lock_error(loop)
    assert error == pytest.approx(-50e-12 * 0.1 / 0.95, rel=1e-3)
    record = events.simulate(loop, [20] * 900, 0.0)
    assert np.mean(record.errors[-90:]) == pytest.approx(error, abs=1e-12)


def test_late_feedback_is_pulled_in():
    loop = design_loop()
    record = events.simulate(loop, [20, 21, 20] * 60, 0.5e-9)
    assert record.errors[0] == pytest.approx(0.5e-9)
    # the ratio sequence alone swings the edges by a ring period or so
    assert abs(np.mean(record.errors[150:])) < 0.1 * 0.5e-9


def test_step_error_of_the_model_against_itself_and_a_wrong_gain():
    ratios = mash.sequence(20, 1, 3, 300)
    record = events.simulate(design_loop(), ratios, -1e-9)
    assert match.step_error_pct(record.errors, ratios, design_loop()) == pytest.approx(0, abs=1e-6)
    assert match.step_error_pct(record.errors, ratios, design_loop(kvco=4e9)) > 20
    assert match.step_error_pct(record.errors, ratios, design_loop(kvco=1e9)) > 20
    # a record whose sign is swapped is far off
    assert match.step_error_pct(-record.errors, ratios, design_loop()) > 50


def test_step_error_against_the_locked_phase_of_a_sink():
    # a 0.25 ns step, fb early, against a loop that locks with the reference leading by 0.8 ns
    resistors = {"R1": ("vctrl", "c1_top", 5.5e3), "R3": ("vctrl", "r3_end", 8.8e3)}
    caps = {"C1": ("c1_top", "vss", 44e-12), "C2": ("vctrl", "vss", 1.25e-12), "C3": ("vtune", "vss", 0.3e-12)}
    loop = match.loop_from_presets(20 + 1 / 3, 2e9, 48e-6, 0.35, resistors, caps, t_off=0.8e-9,
                                   sink_width=0.8e-9)
    assert loop.pump.offset_time(0.35) == pytest.approx(0.8e-9)
    ratios = mash.sequence(20, 1, 3, 300)
    record = events.simulate(loop, ratios, 0.55e-9)
    assert match.step_error_pct(record.errors, ratios, loop) == pytest.approx(0, abs=1e-6)
    # judged against the 0.25 ns step, not against the 0.8 ns offset: a doubled gain shows
    wrong = match.loop_from_presets(20 + 1 / 3, 4e9, 48e-6, 0.35, resistors, caps, t_off=0.8e-9,
                                    sink_width=0.8e-9)
    assert match.step_error_pct(record.errors, ratios, wrong) > 20
    # a record that starts at the locked phase has no step to compare
    with pytest.raises(ModelError):
        match.step_error_pct(record.errors * 0 + 0.8e-9, ratios, loop)
    with pytest.raises(ModelError):
        match.loop_from_presets(20 + 1 / 3, 2e9, 48e-6, 0.35, resistors, caps, t_off=0.8e-9)


def test_loop_from_presets_reads_the_filter():
    resistors = {"R1": ("vctrl", "c1_top", 5.5e3), "R3": ("vctrl", "r3_end", 8.8e3)}
    caps = {"C1": ("c1_top", "vss", 44e-12), "C2": ("vctrl", "vss", 1.25e-12), "C3": ("vtune", "vss", 0.3e-12)}
    loop = match.loop_from_presets(20 + 1 / 3, 2e9, 48e-6, 0.35, resistors, caps)
    assert loop.filter == FILTER
    assert loop.ring.f_lock == pytest.approx(F_OUT)
    assert loop.icp() == pytest.approx(48e-6)
    del caps["C3"]
    with pytest.raises(ModelError):
        match.loop_from_presets(20 + 1 / 3, 2e9, 48e-6, 0.35, resistors, caps)


def test_garbled_step_record_fails():
    ratios = mash.sequence(20, 1, 3, 300)
    errors = events.simulate(design_loop(), ratios, -1e-9).errors
    with pytest.raises(ModelError):
        match.step_error_pct(errors[:100], ratios[:100], design_loop())
    with pytest.raises(ModelError):
        match.step_error_pct(errors, ratios[:-1], design_loop())
    broken = errors.copy()
    broken[40] = np.nan
    with pytest.raises(ModelError):
        match.step_error_pct(broken, ratios, design_loop())
    with pytest.raises(ModelError):
        match.step_error_pct(errors * 0, ratios, design_loop())


# ---------------------------------------------------------------- spectra and spurs

def test_line_reads_its_sideband_between_bins():
    count = 4096
    index = np.arange(count)
    for amplitude, bins in ((0.01, 100.0), (0.1, 333.37)):
        levels = spurs.line_spectrum(amplitude * np.cos(2 * np.pi * bins * index / count + 0.3))
        assert np.max(levels) == pytest.approx(20 * np.log10(amplitude / 2), abs=0.05)
        assert abs(np.argmax(levels) - bins) <= 1


def test_parseval():
    rng = np.random.default_rng(3)
    record = rng.normal(size=1024)
    spectrum = 10 ** (spurs.line_spectrum(record, "boxcar") / 20)
    power = spectrum[0] ** 2 + 2 * np.sum(spectrum[1:-1] ** 2) + spectrum[-1] ** 2
    assert power == pytest.approx(np.mean(record ** 2), rel=1e-9)


def test_reference_spur_of_a_known_charge():
    # one narrow pulse a cycle, of known charge, with nothing to cancel it
    loop = design_loop(40e-6)
    width = 20e-12
    charge = 40e-6 * width
    a, b = FILTER.state_space()
    omega = 2 * np.pi * 250e6
    impedance = abs(np.linalg.solve(1j * omega * np.eye(3) - a, b)[2])
    deviation = 2e9 * 2 * (charge * 250e6) * impedance / 250e6
    spurs_pulses = spurs.pulses
    try:
        spurs.pulses = lambda loop, error: [(0.0, width, 40e-6)]
        level = spurs.reference_spur(loop, 0.0)
    finally:
        spurs.pulses = spurs_pulses
    assert level == pytest.approx(20 * np.log10(deviation / 2), abs=0.05)


def test_garbled_phase_record_fails():
    with pytest.raises(ModelError):
        spurs.line_spectrum([0.0, np.nan] * 20)
    with pytest.raises(ModelError):
        spurs.line_spectrum([0.0] * 4)


def test_garbled_pump_fails():
    with pytest.raises(ModelError):
        Pump(grid=(0.2, 0.5), up=(40e-6, -1e-6), dn=(40e-6, 40e-6))
    with pytest.raises(ModelError):
        Pump(grid=(0.5, 0.2), up=(40e-6, 40e-6), dn=(40e-6, 40e-6))
    with pytest.raises(ModelError):
        Filter(r1=5.5e3, c1=0.0, c2=1e-12, r3=1e3, c3=1e-13)


# ---------------------------------------------------------------- noise

def test_jitter_of_a_flat_density():
    f = np.linspace(1e4, 125e6, 1001)
    density = np.full(len(f), 1e-12)
    expected = np.sqrt(1e-12 * (125e6 - 1e4)) / (2 * np.pi * 5e9)
    assert noise.jitter(f, density, 5e9) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter(f, 4 * density, 5e9) == pytest.approx(2 * expected, rel=1e-9)


def test_modulator_noise_agrees_with_the_event_run():
    loop = design_loop()
    f = np.linspace(1e3, 125e6, 100000)
    linear_rms = np.sqrt(np.trapezoid(noise.modulator(loop, f), f))
    record = events.simulate(loop, mash.sequence(20, 12345, 2 ** 20 - 1, 12000), 0.0)
    event_rms = np.std(spurs.detrend(spurs.output_phase(loop, record)[3000:]))
    assert linear_rms == pytest.approx(event_rms, rel=0.15)


def test_resistor_noise_follows_temperature_and_resistance():
    f = noise.frequencies()
    cold = noise.resistors(design_loop(), f, 150.0)
    hot = noise.resistors(design_loop(), f, 300.0)
    assert np.allclose(hot, 2 * cold)
    assert noise.jitter(f, hot, F_OUT) > 0


def test_garbled_noise_fails():
    f = noise.frequencies()
    with pytest.raises(ModelError):
        noise.jitter(f, np.full(len(f) - 1, 1e-12), 5e9)
    with pytest.raises(ModelError):
        noise.jitter(f[::-1], np.full(len(f), 1e-12), 5e9)
    with pytest.raises(ModelError):
        noise.jitter(f, np.full(len(f), -1e-12), 5e9)


# ---------------------------------------------------------------- the bench's stated figures

def test_header_temperature():
    model_bench = bench_module("model_bench")
    assert model_bench.header_temperature("* ss_hot\n.temp 125\n.param vdd=0.665\n") == 125
    assert model_bench.header_temperature(".TEMP -40\n") == -40
    with pytest.raises(model_bench.fb.BenchError):
        model_bench.header_temperature("* no temperature\n.param vdd=0.7\n")


class FakeRings:
    """Band b at vmid runs at 3 GHz times 1.04^b."""

    def __init__(self, model_bench):
        self.rings = model_bench.Rings(None, None, None, 0.7)
        self.rings.f = lambda band, vtune: 3e9 * 1.04 ** band

    def search(self, target):
        return self.rings.search(0.35, target)


def test_band_search_ends_at_the_nearer_band():
    rings = FakeRings(bench_module("model_bench"))
    for band in (0, 7, 16, 30):
        centre = 3e9 * 1.04 ** band
        assert rings.search(centre * 1.01) == band
        assert rings.search(centre * 0.99) == band
    assert rings.search(3e9 * 1.04 ** 20 * 1.03) == 21


def test_pump_trims_between_the_measured_ends(monkeypatch, tmp_path):
    model_bench = bench_module("model_bench")
    grid = model_bench.pump_bench.GRID_V
    measured = []

    def currents(folder, header, cells_file, cells, trim, vdd, name):
        measured.append(trim)
        return 4e-6 * (8 + trim) * np.ones(len(grid)), 3.9e-6 * (8 + trim) * np.ones(len(grid))

    monkeypatch.setattr(model_bench.pump_bench, "dc_currents", currents)
    monkeypatch.setattr(model_bench.pump_bench, "pulses",
                        lambda *args: (np.array([50e-12]), np.array([55e-12, 57e-12]), np.array([-20e-15, -22e-15])))
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt flam_cp a b\n.ends\n.subckt flam_pfd a b\n.ends\n")
    curves, reset_pulse, charge = model_bench.measure_pumps(tmp_path, None, cells, 0.7)
    assert measured == [0, 7]
    for trim in range(8):
        assert curves[trim][1][0] == pytest.approx(4e-6 * (8 + trim))
        assert curves[trim][2][0] == pytest.approx(3.9e-6 * (8 + trim))
    assert reset_pulse == pytest.approx(56e-12)
    assert charge == pytest.approx(-21e-15)
