import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from flam_bench import BenchError  # noqa: E402

NETLIST = """* cells
.subckt flam_lf vdd vss vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi
R1 vctrl c1_top {5.5k*rscale}
C1 c1_top vss {44p*cscale}
C2 vctrl vss {1.25p*cscale}
Cw_c1_top c1_top vss {cwire}
.ends flam_lf
.subckt flam_div vdd vss clk d0 d1 d2 d3 d4 out
Xinner vdd vss clk out flam_div_inner
.ends flam_div
"""


def test_subckt_blocks_and_values():
    blocks = loop.subckt_blocks(NETLIST)
    assert set(blocks) == {"flam_lf", "flam_div"}
    caps = loop.element_values(blocks["flam_lf"], "C", 1.15)
    assert set(caps) == {"C1", "C2"}
    assert caps["C1"] == ("c1_top", "vss", pytest.approx(44e-12 * 1.15))
    assert loop.element_values(blocks["flam_lf"], "R", 0.85)["R1"][2] == pytest.approx(5.5e3 * 0.85)
    with pytest.raises(BenchError):
        loop.element_values("C9 a b 44p\n", "C", 1.0)


def test_compose_cells_needs_every_block():
    with pytest.raises(BenchError):
        loop.compose_cells(NETLIST, [])
    text = loop.compose_cells(NETLIST, [], required=("flam_lf",))
    assert ".subckt flam_div" in text


def test_preset_vtune_known_line():
    curve = [(0.25, 4.9e9), (0.3, 5.0e9), (0.35, 5.1e9), (0.4, 5.2e9), (0.45, 5.3e9)]
    vtune, kvco = loop.preset_vtune(7, curve, 5.0833e9)
    assert vtune == pytest.approx(0.3 + 0.0833 / 2, abs=1e-4)
    assert kvco == pytest.approx(2e9, rel=1e-6)
    with pytest.raises(BenchError):
        loop.preset_vtune(7, curve, 5.5e9)
    with pytest.raises(BenchError):
        loop.preset_vtune(7, list(reversed(curve)), 5.0833e9)


def test_band_search_measures_as_the_sequencer(monkeypatch, tmp_path):
    # bands 3 % apart from 3 GHz: 5.0 GHz lies between bands 17 (4.96) and 18 (5.10)
    asked = []

    def measure(folder, header, cells, vdd, band, vtune, target, start):
        asked.append(band)
        return 3e9 * 1.03 ** band, None
    monkeypatch.setattr(loop.vco, "measure", measure)
    assert loop.choose_band(tmp_path, "h", "c", 0.7, 5.0e9) == 17
    assert len(asked) == len(set(asked)) <= 6


def synthetic_lock(error_ppm, slip_ps=0.0, cycles=200, points=400001):
    """Reference, divided and output edges of a locked loop at N + 1/3 with a given output
    frequency error, and ratio bits that follow the repeating sequence."""
    pattern = [20, 21, 20]
    ratios = (pattern * (cycles // 3 + 2))[:cycles + 1]
    f_out = float(loop.channel_frequency((20, 1, 3))) * (1 + error_ppm * 1e-6)
    period = 1 / f_out
    count = np.concatenate([[0], np.cumsum(ratios)])
    fb_edges = count * period + 1e-9
    ref_edges = np.arange(cycles + 1) * loop.T_REF + 1e-9
    fb_edges[-20:] += slip_ps * 1e-12
    out_edges = np.arange(int(count[-1]) + 1) * period + 1e-9
    time = np.linspace(0, ref_edges[-1] + 2e-9, points)

    def square(edges, high, rise=20e-12):
        # linear 20 ps edges, so that interpolated crossings are exact at any sampling
        wave = np.zeros_like(time)
        for edge in edges:
            wave += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - high) / rise, 0, 1)
        return 0.7 * wave

    vectors = {"time": time, "v(ref)": square(ref_edges, 2e-9), "v(clkdiv)": square(fb_edges, 1e-9)}
    phase = (time - 1e-9) / period
    vectors["v(clkout)"] = 0.35 - 0.35 * np.sin(2 * np.pi * phase - np.pi)
    index = np.clip(np.searchsorted(fb_edges, time, side="right") - 1, 0, len(ratios) - 1)
    for bit in range(5):
        vectors[f"v(d{bit})"] = ((np.array(ratios)[index] >> bit) & 1) * 0.7
    return vectors


@pytest.mark.parametrize("error_ppm", [0.0, 5.0, -8.0])
def test_settle_figures_known_error(error_ppm):
    figures = loop.settle_figures(synthetic_lock(error_ppm), (20, 1, 3), 0.7)
    assert figures["estimator"] == "block means" and figures["span"] == 90
    assert figures["freq_err_ppm"] == pytest.approx(abs(error_ppm), abs=0.2)
    assert figures["freq_err_signed_ppm"] == pytest.approx(error_ppm, abs=0.2)


def test_settle_figures_catch_a_phase_jump():
    # the last 20 edges come 30 ps late; the record's last one goes unpaired, so 19 of the last
    # block's 30 cycles move its mean by 19 ps
    figures = loop.settle_figures(synthetic_lock(0.0, slip_ps=30.0), (20, 1, 3), 0.7)
    assert figures["hold_ps"] == pytest.approx(19, abs=0.5)


def test_settle_figures_refuse_a_short_record():
    with pytest.raises(BenchError):
        loop.settle_figures(synthetic_lock(0.0, cycles=60), (20, 1, 3), 0.7)


def test_pump_currents_read_each_trim_at_vtune():
    grid = loop.pump.GRID_V
    # currents falling with vctrl, 4 uA a unit at 0.35 V
    curves = [4e-6 * (8 + trim) * (1 - (grid - 0.35)) for trim in range(8)]
    currents = loop.pump_currents(curves, 0.35)
    assert currents == pytest.approx([4e-6 * (8 + trim) for trim in range(8)], rel=1e-9)
    assert loop.pump_currents(curves, 0.45)[0] == pytest.approx(32e-6 * 0.9, rel=1e-9)
    with pytest.raises(BenchError):
        loop.pump_currents(curves[::-1], 0.35)


def test_check_preset_catches_a_dropped_initial_condition():
    vectors = {"v(vtune)": np.array([0.3071, 0.3, 0.31])}
    loop.check_preset(vectors, 0.307, "settle")
    with pytest.raises(BenchError):
        loop.check_preset({"v(vtune)": np.array([0.0005, 0.2])}, 0.307, "settle")
    with pytest.raises(BenchError):
        loop.check_preset({"v(vtune)": np.array([0.32])}, 0.307, "settle")


def stalling_runs(monkeypatch, stalls, message="doAnalyses: TRAN:  Timestep too small; time = 1.3e-07"):
    """run_paused that fails the first `stalls` runs with `message`, and otherwise pauses once
    to place the reference and once at the end; returns the step of each run."""
    steps = []

    def run_paused(folder, name, text, saves, on_pause):
        steps.append(float(re.search(r"^tran (\S+)", text, re.MULTILINE).group(1)))
        if len(steps) <= stalls:
            raise BenchError(f"{folder}/{name}.log: {message}")
        while on_pause("run.raw") is not None:
            pass
        return "done"

    monkeypatch.setattr(loop, "compile_logic", lambda *args: None)
    monkeypatch.setattr(loop, "next_divided_edge", lambda *args: 1e-7)
    monkeypatch.setattr(loop.fb, "run_paused", run_paused)
    monkeypatch.setattr(loop.fb, "read_raw", lambda path: {"v(vtune)": np.array([0.3]),
                                                           "time": np.array([0.0, 1e-7])})
    return steps


SETUP = {"header": "h.spice", "cells": "c.spice", "params": "", "vdd": 0.7, "band": 22, "trim": 2,
         "vtune": 0.3}


def test_run_loop_repeats_a_stalled_run_at_a_finer_step(monkeypatch, tmp_path, capsys):
    steps = stalling_runs(monkeypatch, 1)
    loop.run_loop(tmp_path, "count_16", SETUP, (16, 1, 3), 1.2e-7, [4.6e-8], False)
    period = 1 / float(loop.channel_frequency((16, 1, 3)))
    assert steps == pytest.approx([period / 50, period / 56], rel=1e-3)
    # the note names the run and its log, and repeats none of the simulator's own words
    printed = capsys.readouterr().out
    assert "count_16 stalled at 50 steps" in printed and "count_16.log" in printed
    assert "timestep" not in printed.lower() and "doanalyses" not in printed.lower()


def test_run_loop_gives_up_after_the_finest_step(monkeypatch, tmp_path):
    steps = stalling_runs(monkeypatch, 3)
    with pytest.raises(BenchError, match="Timestep too small"):
        loop.run_loop(tmp_path, "settle", SETUP, (20, 1, 3), 6e-8, [4.6e-8], False)
    assert len(steps) == 3


def test_run_loop_repeats_no_other_failure(monkeypatch, tmp_path):
    steps = stalling_runs(monkeypatch, 1, message="Error: unknown subckt flam_cp")
    with pytest.raises(BenchError, match="unknown subckt"):
        loop.run_loop(tmp_path, "settle", SETUP, (20, 1, 3), 6e-8, [4.6e-8], False)
    assert len(steps) == 1


def divided_record(end_after_edge, ratio_scale=1.0, cycles=12):
    """A divider's record: divided edges whose cycle is set by the code standing just before
    its first edge (each code reaches the pins 0.5 ns after the edge before), the ring's
    output, and the record's end `end_after_edge` after divided edge 10. Returns the vectors
    and the divided edges, two beyond the record's end."""
    pattern = [21, 20, 20, 19, 21, 20]
    ratios = [pattern[i % len(pattern)] for i in range(cycles + 2)]
    ring_period = 1 / (20.3333 * 250e6 * ratio_scale)
    edges = 1e-9 + np.concatenate([[0], np.cumsum(ratios)]) * ring_period
    end = edges[10] + end_after_edge
    time = np.linspace(0, end, 200001)
    vectors = {"time": time}
    vectors["v(clkdiv)"] = np.where(((time[:, None] >= edges) & (time[:, None] < edges + 1e-9)).any(axis=1), 0.7, 0.0)
    vectors["v(clkout)"] = 0.35 - 0.35 * np.cos(2 * np.pi * time / ring_period)
    # code for the cycle from edge i stands from 0.5 ns after edge i - 1
    changes = np.concatenate([[0], edges[:-1] + 0.5e-9])
    code = np.array(ratios)[np.clip(np.searchsorted(changes, time, side="right") - 1, 0, len(ratios) - 1)]
    for bit in range(5):
        vectors[f"v(d{bit})"] = ((code >> bit) & 1) * 0.7
    return vectors, edges


def test_next_divided_edge_from_the_last_edge_and_the_codes(capsys):
    lead = loop.T_REF / 2 + 0.1e-9
    # 1 ns after edge 10: edge 11 lies beyond the lead, from the code that stood before edge 10
    vectors, edges = divided_record(1e-9)
    assert loop.next_divided_edge(vectors, 0.7, lead) == pytest.approx(edges[11], abs=1e-12)
    # 2.5 ns after edge 10: edge 11 is too close, so edge 12 from the code on the pins now
    vectors, edges = divided_record(2.5e-9)
    assert loop.next_divided_edge(vectors, 0.7, lead) == pytest.approx(edges[12], abs=1e-12)
    assert "mean divided period 3.9" in capsys.readouterr().out


def test_next_divided_edge_refuses_a_wrong_preset():
    # a ring at twice the frequency divides to 2 ns, not 4 ns
    vectors, _ = divided_record(1e-9, ratio_scale=2.0, cycles=22)
    with pytest.raises(BenchError, match="period"):
        loop.next_divided_edge(vectors, 0.7, loop.T_REF / 2 + 0.1e-9)
    vectors, _ = divided_record(1e-9)
    vectors["v(clkdiv)"] = np.zeros_like(vectors["time"])
    with pytest.raises(BenchError, match="did not start"):
        loop.next_divided_edge(vectors, 0.7, loop.T_REF / 2 + 0.1e-9)


def shifted(record, now):
    """The same record with its time axis moved so that it ends at `now`."""
    moved = dict(record)
    moved["time"] = record["time"] + (now - record["time"][-1])
    return moved


def test_judge_stops_only_on_two_checks_in_a_row(capsys):
    # a record fine enough that its edges carry well under the 2 ps hold limit
    fine = 1600001
    good, bad = synthetic_lock(5.0, points=fine), synthetic_lock(30.0, points=fine)
    judge = loop.SettleJudge((20, 1, 3), 0.7)
    # an error that dips under the limit once, between two checks above it, must not stop the run
    assert not judge(shifted(bad, 800e-9))
    assert not judge(shifted(good, 840e-9))
    assert not judge(shifted(bad, 880e-9))
    assert not judge(shifted(good, 920e-9))
    assert judge(shifted(good, 960e-9)) and judge.held
    out = capsys.readouterr().out
    assert "block means of 30 cycles over 90" in out


def test_judge_counts_an_unmeasured_check_as_failed(capsys):
    fine = 1600001
    judge = loop.SettleJudge((20, 1, 3), 0.7)
    assert not judge(shifted(synthetic_lock(0.0, points=fine), 800e-9))
    assert not judge(shifted(synthetic_lock(0.0, cycles=60), 840e-9))
    assert "no window yet" in capsys.readouterr().out
    assert not judge(shifted(synthetic_lock(0.0, points=fine), 880e-9))
    assert not judge(shifted(synthetic_lock(0.0, slip_ps=30.0, points=fine), 920e-9))

