import re
import subprocess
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
    assert "count_16 stalled at 50 steps" in printed and "count_16.stalled0.log" in printed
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



# ---------------------------------------------------------------- saved state

STATE_FILE = """* Intermediate Transient Solution
* Circuit: Flam loop
* Recorded at simulation time: 2e-07
.ic v(vdd) = 0.7
.ic v(b3) = 0.7
.ic v(d2) = 0.7
.ic v(clkdiv) = 0.1
.ic v(vtune) = 0.3271
.ic v(xpll.iu_cp) = 0.2
.ic v(xpll.iu_ring) = 0.25
.ic v(xpll.xvco.fix_gate) = 0.41
.ic v(xpll.vctrl) = 0.3272
.ic v(xpll.xlf.c1_top) = 0.3271
.ic v(xpll.xlf.r3_end) = 0.3271
"""


def test_read_state_keeps_the_core_and_drops_driven_nodes(tmp_path):
    path = tmp_path / "power_up.ic"
    path.write_text(STATE_FILE)
    state = loop.read_state(path)
    assert state["xpll.iu_cp"] == 0.2 and state["clkdiv"] == 0.1 and state["vtune"] == 0.3271
    assert not {"vdd", "b3", "d2"} & set(state)


def test_read_state_refuses_a_garbled_or_short_file(tmp_path):
    path = tmp_path / "power_up.ic"
    with pytest.raises(BenchError, match="missing state file"):
        loop.read_state(path)
    path.write_text(STATE_FILE.replace(".ic v(clkdiv) = 0.1", ".ic v(clkdiv) 0.1"))
    with pytest.raises(BenchError, match="not a node voltage"):
        loop.read_state(path)
    path.write_text(STATE_FILE.replace(".ic v(clkdiv) = 0.1", ".ic v(clkdiv) = 0.1x"))
    with pytest.raises(BenchError, match="not a node voltage"):
        loop.read_state(path)
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(BenchError, match="no node voltages"):
        loop.read_state(path)
    path.write_text(STATE_FILE.replace(".ic v(xpll.iu_ring) = 0.25\n", ""))
    with pytest.raises(BenchError, match="lacks xpll.iu_ring"):
        loop.read_state(path)


def state_record(scale_node=None, scale=1.0):
    """A record holding the saved bias nodes, one of them scaled from 10 ns on."""
    time = np.linspace(0, 40e-9, 401)
    saved = {"xpll.iu_cp": 0.2, "xpll.iu_ring": 0.25, "xpll.xvco.fix_gate": 0.41}
    vectors = {"time": time}
    for node, value in saved.items():
        vectors[f"v({node})"] = np.where((node == scale_node) & (time >= 10e-9), value * scale, value)
    return vectors, saved


def test_check_state_passes_a_held_state_and_fails_a_drift_either_way(capsys):
    vectors, saved = state_record()
    loop.check_state(vectors, saved, 30e-9, "count_20")
    assert "from the saved state" in capsys.readouterr().out
    # 0.05 % is held; 0.2 % up or down is not, and only from where the drift has begun
    vectors, _ = state_record("xpll.iu_ring", 1.0005)
    loop.check_state(vectors, saved, 30e-9, "count_20")
    for scale in (1.002, 0.998):
        vectors, _ = state_record("xpll.xvco.fix_gate", scale)
        loop.check_state(vectors, saved, 5e-9, "count_20")
        with pytest.raises(BenchError, match="fix_gate"):
            loop.check_state(vectors, saved, 30e-9, "count_20")


def test_preset_state_moves_the_filter_only_for_another_vtune():
    state = {"xpll.iu_cp": 0.2, "xpll.vctrl": 0.3272, "xpll.xlf.c1_top": 0.3271,
             "xpll.xlf.r3_end": 0.3271, "vtune": 0.3271}
    assert loop.preset_state(state, {"vtune": 0.3266}, 0.3266) == state
    moved = loop.preset_state(state, {"vtune": 0.4102}, 0.3266)
    assert moved["xpll.iu_cp"] == 0.2
    assert all(moved[node] == 0.4102 for node in ("xpll.vctrl", "xpll.xlf.c1_top", "xpll.xlf.r3_end", "vtune"))
    assert state["vtune"] == 0.3271


def test_loop_deck_from_a_state_starts_at_full_supply():
    setup = dict(SETUP, header="h.spice", cells="c.spice")
    ramped = loop.loop_deck(setup, (20, 1, 3), 2e-7, 3e-7, False)
    assert "PWL(0 0" in ramped and ".ic v(xpll.vctrl)=0.30000" in ramped
    preset = loop.loop_deck(setup, (20, 1, 3), 2.8e-8, 1e-7, False, state={"xpll.iu_cp": 0.2, "vtune": 0.31})
    assert "PWL(0 0" not in preset and "Vdd vdd 0 {vdd}" in preset
    assert ".ic v(xpll.iu_cp)=0.2" in preset and ".ic v(vtune)=0.31" in preset
    assert "xpll.vctrl)=0.3" not in preset


def test_fitted_deck_bridges_only_the_divided_clock():
    setup = dict(SETUP, header="h.spice", cells="c.spice")
    curve = [(0.25, 4.9e9), (0.3, 5.0e9), (0.35, 5.1e9), (0.4, 5.2e9), (0.45, 5.3e9)]
    deck = loop.loop_deck(setup, (20, 1, 3), 2e-7, 3e-7, True, curve, step=20e-12)
    assert "afbm [fbm_d] [fbm_ramp] to_analog" in deck and "clkout" not in deck
    assert re.search(r"^tran 2\.0000e-11 ", deck, re.MULTILINE)


def bias_record(end, rate, ripple=0.0):
    """State nodes ramping by `rate` (fraction a second) up to `end`, with the ring's ripple."""
    time = np.arange(0.0, end + 1e-12, 5e-12)
    record = {"time": time, "v(vtune)": np.full(len(time), 0.3)}
    for index, node in enumerate(loop.STATE_NODES):
        base = 0.3 + 0.02 * index
        record[f"v({node})"] = base * (1 + rate * (time - end)) + ripple * np.sin(2 * np.pi * 5e9 * time)
    return record


def test_state_drift_known_answer():
    drift = loop.state_drift(bias_record(2e-7, 5e4, ripple=2e-4), 20e-9)
    # 5e4 a second over 20 ns is 0.1 %; the ripple averages out
    assert all(value == pytest.approx(1e-3, rel=0.02) for value in drift.values())
    assert all(value < 1e-6 for value in loop.state_drift(bias_record(2e-7, 0.0, ripple=2e-4), 20e-9).values())
    with pytest.raises(loop.fb.BenchError):
        loop.state_drift(bias_record(1.5e-8, 0.0), 20e-9)


def run_power_up(monkeypatch, tmp_path, records):
    sent = []

    def run_paused(folder, name, text, saves, on_pause):
        while True:
            action = on_pause("run.raw")
            if action is None:
                return "done"
            sent.append(action)

    monkeypatch.setattr(loop, "compile_logic", lambda *args: None)
    monkeypatch.setattr(loop, "next_divided_edge", lambda *args: 0.0)
    monkeypatch.setattr(loop, "check_preset", lambda *args: None)
    monkeypatch.setattr(loop.fb, "run_paused", run_paused)
    monkeypatch.setattr(loop.fb, "read_raw", lambda path: records.pop(0))
    loop.run_loop(tmp_path, "power_up", SETUP, (20, 1, 3), 1.6e-7, [], False, save_state=tmp_path / "power_up.ic")
    return sent


def test_power_up_is_saved_once_the_bias_stops_moving(monkeypatch, tmp_path):
    records = [bias_record(1.6e-7, 5e4), bias_record(1.8e-7, 5e3), bias_record(1.80001e-7, 5e3)]
    sent = run_power_up(monkeypatch, tmp_path, records)
    # 0.1 % in 20 ns goes on for 20 ns more; 0.01 % is saved, and the run ends a step later
    assert sent[0] == ([], pytest.approx(1.8e-7))
    assert sent[1] == (["wrnodev power_up.ic"], pytest.approx(1.80001e-7))
    assert len(sent) == 2 and not records


def test_power_up_that_never_settles_fails(monkeypatch, tmp_path):
    ends = np.arange(1.6e-7, loop.POWER_UP_MAX + 1e-9, 2e-8)
    records = [bias_record(end, 5e4) for end in ends]
    with pytest.raises(loop.fb.BenchError, match="still moves"):
        run_power_up(monkeypatch, tmp_path, records)


def test_next_divided_edge_takes_a_given_ring_period():
    lead = loop.T_REF / 2 + 0.1e-9
    vectors, edges = divided_record(1e-9)
    period = 1 / (20.3333 * 250e6)
    del vectors["v(clkout)"]
    assert loop.next_divided_edge(vectors, 0.7, lead, period) == pytest.approx(edges[11], abs=1e-12)
    # a ring period 1 % long moves the prediction by 1 % of the cycle
    later = loop.next_divided_edge(vectors, 0.7, lead, period * 1.01)
    assert later - edges[11] == pytest.approx(0.01 * (edges[11] - edges[10]), rel=1e-3)


def test_deck_from_a_state_solves_its_operating_point():
    setup = dict(SETUP, header="h.spice", cells="c.spice")
    ramped = loop.loop_deck(setup, (20, 1, 3), 2e-7, 3e-7, False)
    preset = loop.loop_deck(setup, (20, 1, 3), 2.8e-8, 1e-7, False, state={"xpll.iu_cp": 0.2})
    assert re.search(r"^tran .* uic$", ramped, re.MULTILINE)
    assert re.search(r"^tran ", preset, re.MULTILINE) and not re.search(r"^tran .* uic$", preset, re.MULTILINE)


def clock_record(edges, end):
    time = np.sort(np.concatenate([edges - 5e-12, edges + 5e-12, edges + 2e-9 - 5e-12, edges + 2e-9 + 5e-12,
                                   [0.0, end]]))
    level = np.zeros(len(time))
    for edge in edges:
        level[(time >= edge + 5e-12) & (time <= edge + 2e-9 - 5e-12)] = 0.7
    return {"time": time, "v(clkdiv)": level}


def test_divided_edge_difference_known_answer():
    edges = 1e-8 + np.arange(30) * loop.T_REF
    moved = edges.copy()
    moved[7] += 0.3e-12
    moved[12] -= 0.5e-12
    first = edges[0]
    span = 100e-9
    pair = [(clock_record(edges, 2e-7), first), (clock_record(moved, 2e-7), first)]
    assert loop.divided_edge_difference(pair, span, 0.7) == pytest.approx(0.5e-12, abs=1e-15)
    assert loop.divided_edge_difference(pair[::-1], span, 0.7) == pytest.approx(0.5e-12, abs=1e-15)
    # a run that lost an edge can't be compared
    with pytest.raises(loop.fb.BenchError):
        loop.divided_edge_difference([pair[0], (clock_record(np.delete(edges, 5), 2e-7), first)], span, 0.7)


@pytest.mark.parametrize("start_high", [1, 0])
def test_loop_logic_sets_the_ratio_whatever_the_divided_clock_starts_at(tmp_path, start_high):
    binary = tmp_path / "tb.vvp"
    command = ["iverilog", "-g2012", f"-DSTART_HIGH={start_high}", "-o", str(binary), "-s", "loop_logic_tb",
               str(loop.ROOT / "tests" / "cases" / "loop_logic_tb.sv")] + [str(path) for path in loop.LOGIC]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    assert "d=24" in result.stdout
