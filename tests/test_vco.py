import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import buf  # noqa: E402
import flam_bench as fb  # noqa: E402
import vco  # noqa: E402

VDD = 0.7


def ring_wave(frequency, start=1e-9, periods=40, points=100):
    """A node that grows out of mid-supply and then swings rail to rail at `frequency`."""
    stop = start + periods / frequency
    time = np.linspace(0, stop, int(stop * frequency * points) + 1)
    growth = np.clip(time / start, 0, 1) ** 4
    wave = VDD / 2 + growth * 0.55 * VDD * np.sin(2 * np.pi * frequency * time)
    return time, np.clip(wave, 0, VDD)


def square(frequency, duty, time, delay=0.0):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < duty, VDD, 0.0)


# band overlap

def test_overlap_known_answer():
    assert vco.overlaps([1.0, 1.5], [2.0, 2.5]) == pytest.approx([50.0])


def test_overlap_takes_the_wider_span_in_either_order():
    # widths 1 and 2, 0.5 shared: a share of the narrower span would read 50 %
    assert vco.overlaps([1.0, 1.5], [2.0, 3.5]) == pytest.approx([25.0])
    assert vco.overlaps([1.5, 1.0], [3.5, 2.0]) == pytest.approx([25.0])


def test_least_overlap_found_at_either_end():
    low = [1.0, 1.5, 1.6]
    high = [2.0, 2.5, 2.6]
    pairs = vco.overlaps(low, high)
    assert pairs == pytest.approx([50.0, 90.0])
    assert min(pairs) == pytest.approx(50.0)
    reverse = vco.overlaps(low[::-1], high[::-1])
    assert reverse == pytest.approx([90.0, 50.0])


def test_gap_between_bands_is_negative():
    assert vco.overlaps([1.0, 2.5], [2.0, 3.0]) == pytest.approx([-50.0])


def test_overlap_refuses_bad_spans():
    with pytest.raises(fb.BenchError):
        vco.overlaps([1.0, 2.0], [2.0, 1.9])
    with pytest.raises(fb.BenchError):
        vco.overlaps([1.0, np.nan], [2.0, 3.0])
    with pytest.raises(fb.BenchError):
        vco.overlaps([1.0, 2.0, 3.0], [2.0, 3.0])
    with pytest.raises(fb.BenchError):
        vco.overlaps([1.0], [2.0])


def test_kvco_band_is_nearest_the_target():
    low = np.array([3.0, 4.4, 4.9, 6.0]) * 1e9
    high = np.array([3.4, 5.0, 5.6, 6.8]) * 1e9
    # geometric means 3.19, 4.69, 5.24, 6.39 GHz
    assert vco.kvco_band(low, high) == 2
    assert vco.kvco_band(low[::-1], high[::-1]) == 1


# frequency after start-up

@pytest.mark.parametrize("frequency", [6e9, 3e9])
def test_settled_frequency_known_answer(frequency):
    time, wave = ring_wave(frequency)
    measured, cycles, start = vco.settled_frequency(time, wave, VDD)
    assert measured == pytest.approx(frequency, rel=1e-3)
    assert cycles >= 20
    assert 0.9e-9 < start < 1.1e-9


def test_settled_frequency_skips_the_start_up():
    # a fast start-up burst must not count: only the full-swing part sets f
    time = np.linspace(0, 6e-9, 60001)
    burst = VDD / 2 + 0.05 * np.sin(2 * np.pi * 9e9 * time)
    steady = square(5e9, 0.5, time)
    wave = np.where(time < 1e-9, burst, steady)
    measured, _, start = vco.settled_frequency(time, wave, VDD)
    assert measured == pytest.approx(5e9, rel=1e-3)
    assert start >= 1e-9


def test_drifting_frequency_raises():
    # f falls by a third halfway through, as when the bias moves during the run
    time = np.linspace(0, 8e-9, 80001)
    phase = np.where(time < 4e-9, 6e9 * time, 6e9 * 4e-9 + 4e9 * (time - 4e-9))
    wave = square(1.0, 0.5, phase)
    with pytest.raises(fb.BenchError, match="not settled"):
        vco.settled_frequency(time, wave, VDD)
    with pytest.raises(fb.BenchError, match="not settled"):
        buf.duty_after(time, wave, wave, VDD, 1e-9)
    steady = square(6e9, 0.5, time)
    assert vco.settled_frequency(time, steady, VDD)[0] == pytest.approx(6e9, rel=1e-3)


def test_no_full_swing_raises():
    time = np.linspace(0, 2e-9, 2001)
    wave = VDD / 2 + 0.1 * np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(fb.BenchError):
        vco.settled_frequency(time, wave, VDD)
    with pytest.raises(fb.BenchError):
        vco.settled_frequency(time, np.full_like(time, VDD / 2), VDD)


# duty cycle at the output

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_known_answer_and_edge_sense(duty):
    time, node = ring_wave(6e9, periods=50, points=200)
    out = square(6e9, duty, time, delay=0.3 / 6e9)
    frequency, measured, cycles = buf.duty_after(time, node, out, VDD, 1e-9)
    assert frequency == pytest.approx(6e9, rel=1e-3)
    assert measured == pytest.approx(duty, abs=2e-3)
    _, inverted, _ = buf.duty_after(time, node, VDD - out, VDD, 1e-9)
    assert inverted == pytest.approx(1 - duty, abs=2e-3)
    assert cycles > 20


def test_duty_of_a_stuck_output_raises():
    time, node = ring_wave(6e9)
    with pytest.raises(fb.BenchError):
        buf.duty_after(time, node, np.zeros_like(time), VDD, 1e-9)


# tuning steps

def test_next_setting_moves_vtune_by_the_gain():
    band, vtune = buf.next_setting(20, 0.35, 6e9 * np.exp(-0.03), 0.4, 1.05)
    assert band == 20 and vtune == pytest.approx(0.35 + 0.075)
    band, vtune = buf.next_setting(20, 0.35, 6e9 * np.exp(0.03), 0.4, 1.05)
    assert band == 20 and vtune == pytest.approx(0.35 - 0.075)


def test_next_setting_steps_bands_the_right_way():
    # 20 % too slow is beyond the vtune range: faster bands have higher codes
    band, vtune = buf.next_setting(20, 0.35, 6e9 / 1.2, 0.4, 1.05)
    assert band == 20 + round(np.log(1.2) / np.log(1.05)) and vtune == vco.VTUNE_MID
    band, vtune = buf.next_setting(20, 0.35, 6e9 * 1.2, 0.4, 1.05)
    assert band == 20 - round(np.log(1.2) / np.log(1.05)) and vtune == vco.VTUNE_MID
    band, _ = buf.next_setting(30, 0.35, 6e9 / 2, 0.4, 1.05)
    assert band > vco.BANDS - 1


# mismatch draws

NETLIST = """* cells
.subckt flam_bias vdd vss en a b c d e f g
Na b a vdd vdd pmos_rvt nfin=2
Rb b vss {1k*rscale}
.ends flam_bias
.subckt flam_vco vdd vss en close vtune iu b0 b1 b2 b3 b4 p1 p2 p3
""" + "".join(f"Nd{k} p1 p2 vss vss nmos_rvt nfin=2\n" for k in range(200)) + """.ends flam_vco
.subckt flam_buf vdd vss in out
Nfirst_p first bias vdd vdd pmos_rvt nfin=4
Nfirst_n first bias vss vss nmos_rvt nfin=4
.ends flam_buf
"""


def offsets_of(text):
    return [float(word.split("=")[1]) for line in text.splitlines()
            for word in line.split() if word.startswith("delvtrand=")]


def test_every_device_gets_its_own_offset():
    text, offsets = buf.sample_netlist(NETLIST, 3)
    devices = sum(1 for line in text.splitlines() if line.startswith("N"))
    assert devices == 1 + 200 + 3 * 2
    assert offsets_of(text) == pytest.approx(offsets, rel=1e-5)
    assert len(offsets) == devices
    copies = [line for line in text.splitlines() if line.startswith(".subckt flam_buf")]
    assert [line.split()[1] for line in copies] == list(buf.COPIES)
    first = [line for line in text.splitlines() if line.startswith("Nfirst_p")]
    assert len(set(first)) == 3


def test_draws_are_fixed_by_seed_and_have_the_stated_sigma():
    _, once = buf.sample_netlist(NETLIST, 7)
    _, again = buf.sample_netlist(NETLIST, 7)
    _, other = buf.sample_netlist(NETLIST, 8)
    assert once == again and once != other
    drawn = np.concatenate([buf.sample_netlist(NETLIST, seed)[1] for seed in range(1, 11)])
    assert np.std(drawn, ddof=1) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(drawn)) < 0.002


def test_nominal_netlist_has_no_offsets():
    text, offsets = buf.sample_netlist(NETLIST, None)
    assert offsets == [] and "delvtrand" not in text


def test_missing_or_garbled_netlist_raises():
    with pytest.raises(fb.BenchError):
        buf.sample_netlist(NETLIST.replace("flam_vco", "flam_ring"), 1)
    with pytest.raises(fb.BenchError):
        buf.sample_netlist(NETLIST.replace(".ends flam_buf", ""), 1)
    with pytest.raises(fb.BenchError):
        buf.sample_netlist(NETLIST.replace("nfin=4\n", "nfin=4 delvtrand=0.01\n", 1), 1)


# runs and logs

def test_operating_point_trouble_is_retried_then_raised(tmp_path):
    fb.write_spiceinit(tmp_path)
    tried = []

    def deck(options):
        tried.append(options)
        return ("* trouble\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                "echo Error: Transient op failed, timestep too small\n"
                f"echo {fb.DONE_MARK}\n.endc\n.end\n")

    with pytest.raises(fb.BenchError, match="Transient op failed"):
        vco.run_from_op(tmp_path, "trouble", deck)
    assert tried == list(vco.OP_OPTIONS)


def test_clean_run_passes_and_other_failures_are_final(tmp_path):
    fb.write_spiceinit(tmp_path)
    tried = []

    def good(options):
        tried.append(options)
        return f"* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho {fb.DONE_MARK}\n.endc\n.end\n"

    assert fb.DONE_MARK in vco.run_from_op(tmp_path, "good", good)
    assert tried == [vco.OP_OPTIONS[0]]

    def garbled(options):
        tried.append(options)
        return "* garbled\nV1 a 0 1\nQ1 a b\n.control\nop\n.endc\n.end\n"

    tried.clear()
    with pytest.raises(fb.BenchError):
        vco.run_from_op(tmp_path, "garbled", garbled)
    assert len(tried) == 1


@pytest.mark.parametrize("bench", ["vco.py", "buf.py"])
def test_bench_without_its_inputs_exits_non_zero(tmp_path, bench):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    environment["SIGNOFF_HEADER"] = str(tmp_path / "missing_header.spice")
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing_cells.spice")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# fixed current's settling from enable

def settling_wave(tau, start=10e-9, stop=400e-9, step=4e-12, ripple=0.02, final=0.1):
    """A drop that rises from zero at `start` towards `final` with time constant `tau`, with a
    5 GHz ripple of `ripple` of its size on top."""
    time = np.arange(0, stop, step)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, final * rise * (1 + ripple * np.sin(2 * np.pi * 5e9 * time))


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_settling_known_answer(tau):
    time, drop = settling_wave(tau)
    settle, final = vco.settling_time(time, drop, 10e-9, 340e-9, 380e-9)
    # 0.5 % of a single pole: ln(200) time constants
    assert settle == pytest.approx(np.log(200) * tau, rel=0.03)
    assert final == pytest.approx(0.1, rel=1e-3)


def test_settling_from_above_and_below_read_alike():
    time, drop = settling_wave(15e-9)
    falling = 0.2 - drop
    rising, _ = vco.settling_time(time, 0.1 + drop, 10e-9, 340e-9, 380e-9)
    overshoot, final = vco.settling_time(time, falling, 10e-9, 340e-9, 380e-9)
    assert final == pytest.approx(0.1, rel=1e-3)
    # a 0.1 step up to 0.2 is within 0.5 % after ln(100) time constants, down to 0.1 after ln(200)
    assert rising == pytest.approx(np.log(100) * 15e-9, rel=0.03)
    assert overshoot == pytest.approx(np.log(200) * 15e-9, rel=0.03)


def test_settling_ignores_the_ring_ripple_but_not_a_late_kick():
    time, drop = settling_wave(10e-9, ripple=0.05)
    settle, _ = vco.settling_time(time, drop, 10e-9, 340e-9, 380e-9)
    assert settle == pytest.approx(np.log(200) * 10e-9, rel=0.05)
    kicked = drop * np.where((time > 250e-9) & (time < 260e-9), 1.02, 1.0)
    late, _ = vco.settling_time(time, kicked, 10e-9, 340e-9, 380e-9)
    assert late == pytest.approx(250e-9, abs=3e-9)


def test_unsettled_or_short_runs_raise():
    time, drop = settling_wave(100e-9)
    with pytest.raises(fb.BenchError, match="not settled"):
        vco.settling_time(time, drop, 10e-9, 340e-9, 380e-9)
    with pytest.raises(fb.BenchError):
        vco.settling_time(time, drop, 10e-9, 500e-9, 600e-9)
    with pytest.raises(fb.BenchError):
        vco.settling_time(time, np.zeros_like(time), 10e-9, 340e-9, 380e-9)
    with pytest.raises(fb.BenchError):
        vco.settling_time(time[:2], drop[:2], 0, 1e-12, 2e-12)
    with pytest.raises(fb.BenchError):
        vco.settling_time(time, drop[:-1], 10e-9, 340e-9, 380e-9)


# frequency step at close

def stepped_ring(before, after, edge=100e-9, stop=180e-9, step=2e-12):
    time = np.arange(0, stop, step)
    phase = np.where(time < edge, before * time, before * edge + after * (time - edge))
    return time, VDD / 2 + 0.45 * VDD * np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("ppm", [1000, -300])
def test_close_step_known_answer_and_sign(ppm):
    time, wave = stepped_ring(5e9, 5e9 * (1 + ppm * 1e-6))
    step, earlier, later = vco.close_step(time, wave, VDD, 100e-9)
    assert earlier == pytest.approx(5e9, rel=1e-5)
    assert step == pytest.approx(ppm, abs=20)
    back, _, _ = vco.close_step(*stepped_ring(5e9 * (1 + ppm * 1e-6), 5e9), VDD, 100e-9)
    assert back == pytest.approx(-ppm, abs=20)


def test_close_step_reads_after_the_kick():
    # a 2 % kick that dies within 10 ns must not count: the window starts 20 ns after close
    time = np.arange(0, 180e-9, 2e-12)
    frequency = 5e9 * (1 + 0.02 * ((time > 100e-9) & (time < 110e-9)))
    phase = np.cumsum(frequency) * 2e-12
    wave = VDD / 2 + 0.45 * VDD * np.sin(2 * np.pi * phase)
    step, _, _ = vco.close_step(time, wave, VDD, 100e-9)
    assert abs(step) < 20


def test_close_step_of_a_stopped_ring_raises():
    time, wave = stepped_ring(5e9, 5e9)
    stopped = np.where(time > 100e-9, VDD, wave)
    with pytest.raises(fb.BenchError, match="too few"):
        vco.close_step(time, stopped, VDD, 100e-9)
    with pytest.raises(fb.BenchError):
        vco.close_step(time, wave, VDD, 170e-9)


# fixed-current path for the noise run

import vco_noise  # noqa: E402

PATH_CELL = """* ring
.subckt flam_vco vdd vss en close vtune iu_ring p1
Rin vdd in_src {10k*rscale}
Nfix_bot nsum fix_gate fix_mid vdd pmos_slvt nfin=32
Nns_bot nsum nsum nsum_mid vss nmos_slvt nfin=16
.ends flam_vco
"""


def test_path_cell_brings_out_the_fixed_drain_alone():
    cell, ports = vco_noise.path_cell(PATH_CELL)
    assert ports == ["vdd", "vss", "en", "close", "vtune", "iu_ring", "p1"]
    lines = cell.splitlines()
    assert lines[0] == ".subckt flam_vco_path vdd vss en close vtune iu_ring p1 fixout"
    assert "Nfix_bot fixout fix_gate fix_mid vdd pmos_slvt nfin=32" in lines
    assert "Nns_bot nsum nsum nsum_mid vss nmos_slvt nfin=16" in lines
    assert lines[-1] == ".ends flam_vco_path"


def test_path_cell_refuses_a_missing_or_doubled_mirror():
    with pytest.raises(fb.BenchError):
        vco_noise.path_cell(PATH_CELL.replace("Nfix_bot nsum", "Nfix_bot other"))
    doubled = PATH_CELL.replace(".ends", "Nfix_bot nsum g m vdd pmos_slvt nfin=32\n.ends")
    with pytest.raises(fb.BenchError):
        vco_noise.path_cell(doubled)
    with pytest.raises(fb.BenchError):
        vco_noise.path_cell(PATH_CELL.replace("flam_vco", "flam_ring"))


def test_spot_values_follow_a_flicker_slope():
    frequency = np.logspace(3, 7, 81)
    density = 1e-10 / np.sqrt(frequency)
    values = vco_noise.spot_values(frequency, density, (1e4, 4e6))
    assert values == pytest.approx([1e-12, 1e-10 / 2000], rel=1e-6)


def test_spot_values_refuse_bad_spectra():
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 1e-12)
    with pytest.raises(fb.BenchError):
        vco_noise.spot_values(frequency[::-1], density)
    with pytest.raises(fb.BenchError):
        vco_noise.spot_values(frequency, -density)
    with pytest.raises(fb.BenchError):
        vco_noise.spot_values(frequency[:40], density[:40], (1e4, 4e6))
