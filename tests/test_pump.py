import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flam_bench as fb  # noqa: E402
import pump  # noqa: E402

VDD = 0.7


def ramp(current_of_v, points=2001, lead=None):
    """A run as the DC deck writes it: vctrl held, then ramped; current a function of vctrl."""
    time = np.linspace(0, pump.RAMP_STOP_S, points)
    vctrl = np.interp(time, [0, pump.RAMP_START_S, pump.RAMP_STOP_S],
                      [pump.RAMP_LOW_V, pump.RAMP_LOW_V, pump.RAMP_HIGH_V])
    current = current_of_v(vctrl)
    if lead is not None:
        current = np.where(time < pump.RAMP_START_S, lead, current)
    return time, vctrl, current


def pulse_train(widths, period=4e-9, first=1e-9, edge=10e-12, step=0.5e-12):
    """High pulses of the given widths at mid-level, trapezoidal edges."""
    stop = first + len(widths) * period
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for k, width in enumerate(widths):
        rise = first + k * period
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + width - edge / 2)) / edge, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return time, wave


# offsets on device lines

NETLIST = """* cells
.subckt flam_cp vdd vss a b
Nm1 a b vss vss nmos_rvt nfin=2
Rload a b {1k*rscale}
Nm2 b a vdd vdd pmos_rvt
+ nfin=3
Cw_a a vss {cwire}
.ends flam_cp
"""


def test_every_device_statement_gets_one_offset():
    values = iter([0.01, -0.02])
    text, offsets = pump.with_offsets(NETLIST, lambda: next(values))
    assert offsets == [0.01, -0.02]
    lines = text.splitlines()
    assert lines[2].endswith("nfin=2 delvtrand=0.01")
    assert lines[4] == "Nm2 b a vdd vdd pmos_rvt"
    assert lines[5].endswith("nfin=3 delvtrand=-0.02")
    assert "delvtrand" not in lines[3] and "delvtrand" not in lines[6]
    assert text.count("delvtrand") == 2


def test_offsets_refuse_a_netlist_without_devices_or_with_offsets_already():
    with pytest.raises(fb.BenchError):
        pump.with_offsets("* nothing\nR1 a b 1k\n", lambda: 0.0)
    with pytest.raises(fb.BenchError):
        pump.with_offsets("Nm1 a b c d nmos_rvt delvtrand=0.01\n", lambda: 0.0)


def test_cells_are_found_by_name():
    assert pump.cells_in(NETLIST + ".SUBCKT Flam_PFD a b\n.ends\n") == {"flam_cp", "flam_pfd"}


# currents from the vctrl ramp

def test_ramp_currents_known_answer_and_sign():
    time, vctrl, current = ramp(lambda v: 40e-6 + 20e-6 * v, lead=1.0)
    up = pump.ramp_currents(time, vctrl, current, 1.0)
    assert up == pytest.approx(40e-6 + 20e-6 * pump.GRID_V, rel=1e-6)
    dn = pump.ramp_currents(time, vctrl, -current, -1.0)
    assert dn == pytest.approx(up)


def test_ramp_that_falls_or_falls_short_is_refused():
    time, vctrl, current = ramp(lambda v: 1e-5 + 0 * v)
    with pytest.raises(fb.BenchError):
        pump.ramp_currents(time, vctrl[::-1], current)
    short = np.minimum(vctrl, 0.45)
    with pytest.raises(fb.BenchError):
        pump.ramp_currents(time, short, current)


def test_mismatch_known_answer_in_both_orders():
    assert pump.mismatch_pct([52e-6], [48e-6]) == pytest.approx([8.0])
    assert pump.mismatch_pct([48e-6], [52e-6]) == pytest.approx([-8.0])
    # up twice dn: two thirds of the mean, never 100 % or 50 %
    assert pump.mismatch_pct([2.0], [1.0]) == pytest.approx([200 / 3])


def test_mismatch_refuses_dead_or_reversed_currents():
    with pytest.raises(fb.BenchError):
        pump.mismatch_pct([48e-6, 0.0], [48e-6, 48e-6])
    with pytest.raises(fb.BenchError):
        pump.mismatch_pct([48e-6], [-48e-6])


def test_worst_keeps_sign_and_finds_either_order():
    assert pump.worst([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst([-1.0, 3.0, -2.0]) == 3.0
    assert pump.worst([2.0, -1.0]) == 2.0
    assert pump.worst([-1.0, 2.0]) == 2.0


def test_worst_refuses_empty_or_missing_values():
    with pytest.raises(fb.BenchError):
        pump.worst([])
    with pytest.raises(fb.BenchError):
        pump.worst([1.0, np.nan])


def test_band_and_grid_points():
    band = pump.in_band()
    assert pump.GRID_V[band][0] == pytest.approx(0.2)
    assert pump.GRID_V[band][-1] == pytest.approx(0.45)
    assert pump.GRID_V[pump.at_level(0.35)] == pytest.approx(0.35)
    with pytest.raises(fb.BenchError):
        pump.at_level(0.3333)


# PFD pulses and charge

def test_pulse_widths_known_answer():
    time, wave = pulse_train([50e-12, 70e-12, 60e-12])
    widths = pump.pulse_widths(time, wave, VDD / 2, 0.0)
    assert widths == pytest.approx([50e-12, 70e-12, 60e-12], abs=0.2e-12)
    assert widths.min() == pytest.approx(50e-12, abs=0.2e-12)


def test_pulse_widths_skip_settling_and_catch_a_swapped_sense():
    time, wave = pulse_train([90e-12, 50e-12, 55e-12])
    widths = pump.pulse_widths(time, wave, VDD / 2, 4.5e-9)
    assert widths == pytest.approx([50e-12, 55e-12], abs=0.2e-12)
    # the complement's high time is most of a period, never the pulse
    inverted = pump.pulse_widths(time, VDD - wave, VDD / 2, 0.0)
    assert inverted.min() > 3.9e-9


def test_pulse_widths_refuse_a_flat_output():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(fb.BenchError):
        pump.pulse_widths(time, np.zeros_like(time), VDD / 2, 0.0)


def test_cycle_charge_known_answer_and_sign():
    time, wave = pulse_train([50e-12] * 4)
    current = 48e-6 * wave / VDD
    charges = pump.cycle_charges(time, current, 0.5e-9, 4e-9, 3)
    assert charges == pytest.approx([2.4e-15] * 3, rel=1e-3)
    assert pump.cycle_charges(time, -current, 0.5e-9, 4e-9, 3) == pytest.approx(-charges)


def test_cycle_charge_refuses_windows_beyond_the_run():
    time, wave = pulse_train([50e-12] * 2)
    with pytest.raises(fb.BenchError):
        pump.cycle_charges(time, wave, 0.5e-9, 4e-9, 3)


def test_values_at_refuses_times_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    assert pump.values_at(time, time * 2, [0.5e-6]) == pytest.approx([1e-6])
    with pytest.raises(fb.BenchError):
        pump.values_at(time, time, [2e-6])


# running

def test_step_ladder_moves_on_after_a_stalled_run(monkeypatch, tmp_path):
    calls = []

    def fake(folder, name, text):
        calls.append(text)
        if len(calls) == 1:
            raise fb.BenchError("log: doAnalyses: TRAN:  Timestep too small; time = 1e-08")
        return "ok"

    monkeypatch.setattr(fb, "run_deck", fake)
    pump.run_steps(tmp_path, "deck", lambda step, options: f"step {step} {options}", ("1p", "2p"), ())
    assert calls == ["step 1p ", "step 2p "]


def test_step_ladder_stops_on_other_errors_and_when_every_rung_stalls(monkeypatch, tmp_path):
    def broken(folder, name, text):
        raise fb.BenchError("log: Error: unknown subckt flam_cp")

    monkeypatch.setattr(fb, "run_deck", broken)
    with pytest.raises(fb.BenchError, match="unknown subckt"):
        pump.run_steps(tmp_path, "deck", lambda step, options: step, ("1p", "2p"), ())

    def stalled(folder, name, text):
        raise fb.BenchError("log: timestep too small")

    monkeypatch.setattr(fb, "run_deck", stalled)
    with pytest.raises(fb.BenchError, match="too small"):
        pump.run_steps(tmp_path, "deck", lambda step, options: step, ("1p", "2p"), ())


def test_garbled_waveform_file_fails(tmp_path):
    bad = tmp_path / "pump_up.txt"
    bad.write_text(" 0.0 0.15 0.0 4e-5\n 1e-9 0.16 1e-9\n")
    with pytest.raises(fb.BenchError):
        fb.read_wrdata(bad, 2)


def test_script_fails_without_a_corner_or_without_its_cells(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    script = [sys.executable, str(ROOT / "benches" / "pump.py")]
    result = subprocess.run(script, cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1\n.param cscale=1\n.param cwire=1e-16\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt flam_pfd vdd vss\n.ends flam_pfd\n")
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(script, cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "flam_cp" in result.stderr
    result = subprocess.run(script + ["sideways"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0


# offset sink

def sink_run(trims, currents, widths, step=1e-12, edge=10e-12):
    """The sink run's waveforms: one pulse a cycle, its current and width set by the trim."""
    edges, _ = pump.sink_edges(trims)
    time = np.arange(0, edges[-1] + pump.PERIOD_S, step)
    sink = np.zeros_like(time)
    current = np.zeros_like(time)
    lead, per_trim, _ = pump.SINK_PLAN
    for index, trim in enumerate(trims):
        first = lead + per_trim * index
        cycles = range(0 if index == 0 else first, first + per_trim)
        for cycle in cycles:
            rise = edges[cycle] + 50e-12
            up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
            down = np.clip((time - (rise + widths[index] - edge / 2)) / edge, 0, 1)
            shape = up - down
            sink = np.maximum(sink, VDD * shape)
            current -= currents[index] * shape
    return time, sink, current


def test_sink_edges_read_the_last_cycles_of_each_trim():
    edges, read = pump.sink_edges([0, 4, 7], (2, 3, 2))
    assert len(edges) == 11
    assert edges[0] == pytest.approx(pump.FIRST_EDGE_S)
    assert np.diff(edges) == pytest.approx([pump.PERIOD_S] * 10)
    assert read == [[3, 4], [6, 7], [9, 10]]
    _, read = pump.sink_edges([0, 7], (1, 2, 1))
    assert read == [[2], [4]]
    with pytest.raises(fb.BenchError):
        pump.sink_edges([0, 7], (1, 2, 3))
    with pytest.raises(fb.BenchError):
        pump.sink_edges([0, 7], (1, 2, 0))


def test_trim_waves_step_each_bit_before_its_trims_first_edge():
    text = pump.trim_waves([0, 4, 7], VDD)
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == ["Vt0", "Vt1", "Vt2"]
    edges, _ = pump.sink_edges([0, 4, 7])
    lead, per_trim, _ = pump.SINK_PLAN
    second = edges[lead + per_trim] - pump.TRIM_CHANGE_BEFORE_S
    third = edges[lead + 2 * per_trim] - pump.TRIM_CHANGE_BEFORE_S

    def level(line, moment):
        values = [float(v) for v in line[line.index("(") + 1:line.index(")")].split()]
        return np.interp(moment, values[0::2], values[1::2])

    # bit 2 rises for trim 4, bits 0 and 1 for trim 7; never the other way round
    assert level(lines[2], second - 1e-12) == 0 and level(lines[2], second + 1e-10) == VDD
    assert level(lines[0], second + 1e-10) == 0 and level(lines[0], third + 1e-10) == VDD
    assert level(lines[1], third - 1e-12) == 0 and level(lines[1], third + 1e-10) == VDD
    assert level(lines[2], third + 1e-10) == VDD


def test_sink_readings_known_charge_and_width_by_trim():
    trims = [0, 7]
    time, sink, current = sink_run(trims, [30e-6, 56e-6], [0.8e-9, 0.7e-9])
    charges, widths = pump.sink_readings(time, sink, current, trims, VDD)
    assert charges == pytest.approx([24e-15, 39.2e-15], rel=2e-3)
    assert widths == pytest.approx([0.8e-9, 0.7e-9], abs=1e-12)
    # trims in the other order keep their own readings
    time, sink, current = sink_run(trims, [56e-6, 30e-6], [0.7e-9, 0.8e-9])
    charges, widths = pump.sink_readings(time, sink, current, trims, VDD)
    assert charges == pytest.approx([39.2e-15, 24e-15], rel=2e-3)


def test_sink_readings_refuse_a_sink_that_sources_or_stops():
    trims = [0, 7]
    time, sink, current = sink_run(trims, [30e-6, 56e-6], [0.8e-9, 0.8e-9])
    with pytest.raises(fb.BenchError):
        pump.sink_readings(time, sink, -current, trims, VDD)
    edges, _ = pump.sink_edges(trims)
    quiet = time > edges[-1] - 0.1e-9
    with pytest.raises(fb.BenchError):
        pump.sink_readings(time, np.where(quiet, 0, sink), current, trims, VDD)


def test_t_off_known_answer_and_refusals():
    assert pump.t_off([24e-15, 48e-15], [30e-6, 60e-6]) == pytest.approx([0.8e-9, 0.8e-9])
    assert pump.t_off([24e-15], [60e-6]) == pytest.approx([0.4e-9])
    assert pump.t_off([0.0, 24e-15], [30e-6, 30e-6]) == pytest.approx([0.0, 0.8e-9])
    with pytest.raises(fb.BenchError):
        pump.t_off([24e-15], [0.0])
    with pytest.raises(fb.BenchError):
        pump.t_off([-24e-15], [30e-6])


def test_up_at_interpolates_and_refuses_levels_off_the_grid():
    up = 30e-6 + 10e-6 * pump.GRID_V
    assert pump.up_at(up, 0.49) == pytest.approx(30e-6 + 4.9e-6)
    assert pump.up_at(up, 0.2) == pytest.approx(32e-6)
    with pytest.raises(fb.BenchError):
        pump.up_at(up, 0.6)



def test_sink_readings_for_the_model_read_a_dead_sink_as_none():
    trims = [0, 7]
    time, sink, current = sink_run(trims, [30e-6, 56e-6], [0.8e-9, 0.8e-9])
    charges, _ = pump.sink_readings(time, sink, -current, trims, VDD, require_charge=False)
    assert list(charges) == [0.0, 0.0]
    charges, _ = pump.sink_readings(time, sink, current, trims, VDD, require_charge=False)
    assert charges == pytest.approx([24e-15, 44.8e-15], rel=2e-3)


def test_interpolate_trims_puts_the_middle_trims_on_the_unit_line():
    low = (np.array([10.0, 12.0]), np.array([11.0, 13.0]))
    high = (np.array([24.0, 26.0]), np.array([18.0, 20.0]))
    curves = pump.interpolate_trims(low, high)
    assert len(curves) == 8
    assert np.allclose(curves[0][0], low[0]) and np.allclose(curves[0][1], low[1])
    assert np.allclose(curves[7][0], high[0]) and np.allclose(curves[7][1], high[1])
    # up rises 2 a trim, dn 1 a trim
    assert np.allclose(curves[3][0], [16.0, 18.0])
    assert np.allclose(curves[3][1], [14.0, 16.0])
