import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import div  # noqa: E402
import flam_bench as fb  # noqa: E402

VDD = 0.7


def ramps(edges, vdd=VDD, edge=5e-12):
    """PWL points of a logic signal from (time, level) changes, starting low."""
    times, values = [0.0], [0.0]
    level = 0.0
    for time, new in edges:
        times += [time - edge / 2, time + edge / 2]
        values += [level, new * vdd]
        level = new * vdd
    return np.array(times), np.array(values)


def clock_edges(period, count, start=0.0):
    return start + period * np.arange(count)


# counting

def test_count_cycles_known_answer():
    period = 100e-12
    clk = clock_edges(period, 200)
    out = clk[[3, 23, 36, 64]] + 20e-12
    assert div.count_cycles(clk, out).tolist() == [20, 13, 28]


def test_count_cycles_catches_an_edge_one_period_early_or_late():
    period = 100e-12
    clk = clock_edges(period, 200)
    early = clk[[3, 22, 42]] + 20e-12
    late = clk[[3, 24, 44]] + 20e-12
    assert div.count_cycles(clk, early).tolist() == [19, 20]
    assert div.count_cycles(clk, late).tolist() == [21, 20]


def test_count_cycles_needs_two_edges():
    assert len(div.count_cycles(clock_edges(1e-10, 10), [5e-10])) == 0


# latency

def lengths_with_latency(present, latency):
    """Cycle lengths of a divider whose ratio at edge j sets the cycle starting at edge j - 1 + latency."""
    counts = np.full(len(present), 20)
    for j, ratio in enumerate(present):
        if j - 1 + latency < len(counts):
            counts[j - 1 + latency] = ratio
    return counts


def test_check_ratios_passes_the_right_latency():
    present = np.array([20, 20, 13, 28, 15, 16, 27, 14, 20])
    counts = lengths_with_latency(present, 1)
    errors, checked, wrong = div.check_ratios(counts, present, 1, 2, 6)
    assert (errors, checked, wrong) == (0, 7, [])


def test_check_ratios_catches_a_swapped_latency_both_ways():
    present = np.array([20, 20, 13, 28, 15, 16, 27, 14, 20, 20])
    late = lengths_with_latency(present, 2)
    errors, _, wrong = div.check_ratios(late, present, 1, 2, 6)
    assert errors >= 5 and wrong[0] == (2, 13, 20)
    on_time = lengths_with_latency(present, 1)
    errors, _, _ = div.check_ratios(on_time, present, 2, 2, 6)
    assert errors >= 5


def test_check_ratios_catches_one_count_off_either_way():
    present = np.array([20, 20, 13, 28, 15, 16, 27, 14, 20])
    counts = lengths_with_latency(present, 1)
    counts[3] += 1
    counts[6] -= 1
    errors, checked, wrong = div.check_ratios(counts, present, 1, 2, 6)
    assert errors == 2
    assert wrong == [(3, 28, 29), (6, 27, 26)]


def test_check_ratios_counts_cycles_never_reached():
    present = np.array([20, 20, 13, 28])
    counts = lengths_with_latency(present, 1)
    errors, checked, _ = div.check_ratios(counts, present, 1, 2, 6)
    assert checked == 6
    assert errors == 4


def test_check_ratios_rejects_a_latency_below_one():
    with pytest.raises(ValueError):
        div.check_ratios([20], [20], 0, 0, 1)


# pins

def pin_waves(values, times, vdd=VDD):
    """Waveforms of d0..d4 holding values[k] from times[k]."""
    grid = np.linspace(0, times[-1] + 1e-9, 4001)
    pins = []
    for bit in range(5):
        changes = [(time, (value >> bit) & 1) for time, value in zip(times, values)]
        t, v = ramps(changes, vdd)
        pins.append(np.interp(grid, t, v))
    return grid, pins


def test_ratios_at_reads_d0_as_the_least_bit():
    grid, pins = pin_waves([13, 22], [0.1e-9, 1.0e-9])
    assert div.ratios_at(grid, pins, VDD / 2, [0.5e-9, 1.5e-9]).tolist() == [13, 22]
    swapped = pins[::-1]
    assert div.ratios_at(grid, swapped, VDD / 2, [0.5e-9]).tolist() == [22]


def test_ratios_at_needs_five_pins():
    grid, pins = pin_waves([13], [0.1e-9])
    with pytest.raises(fb.BenchError):
        div.ratios_at(grid, pins[:4], VDD / 2, [0.5e-9])


def test_change_delays_known_answer_and_power_up_left_out():
    out = [1.0e-9, 3.0e-9]
    grid, pins = pin_waves([20, 13, 28], [0.2e-9, 1.3e-9, 3.9e-9])
    delays = div.change_delays(grid, pins, VDD / 2, out)
    assert delays.min() == pytest.approx(0.3e-9, abs=2e-12)
    assert delays.max() == pytest.approx(0.9e-9, abs=2e-12)
    # 20 to 13 changes d0, d3, d4; 13 to 28 changes d0 and d4
    assert len(delays) == 3 + 2


def test_change_delays_needs_an_out_edge():
    grid, pins = pin_waves([20], [0.2e-9])
    with pytest.raises(fb.BenchError):
        div.change_delays(grid, pins, VDD / 2, [])


def test_window_holds_both_ends():
    assert div.window_holds(np.array([0.31e-9, 0.99e-9]))
    assert not div.window_holds(np.array([0.29e-9, 0.99e-9]))
    assert not div.window_holds(np.array([0.31e-9, 1.01e-9]))
    assert not div.window_holds(np.array([]))


# stimulus

def test_change_schedule_follows_the_latency():
    changes, edges = div.change_schedule(1e-9, 100e-12, [13, 28, 15], [300, 980, 300])
    assert edges == pytest.approx([1e-9, 3e-9, 4.3e-9, 7.1e-9])
    assert changes == pytest.approx([1.3e-9, 3.98e-9, 4.6e-9])


def test_pin_sources_drive_the_complement():
    text = div.pin_sources(VDD, 20, [2e-9], [13])
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    # 20 = 10100, 13 = 01101: bit 0 rises, so its complement falls, ending at the change
    assert lines["vbit0"] == "pin_bar0 0 pwl(0 0.7000 1.980000n 0.7000 2.000000n 0.0000)"
    assert lines["vbit2"] == "pin_bar2 0 pwl(0 0.0000)"
    assert lines["vbit4"] == "pin_bar4 0 pwl(0 0.0000 1.980000n 0.0000 2.000000n 0.7000)"


# out pulse, delay, power

def test_high_times_and_edge_delays_known_answer():
    assert div.high_times([1e-9, 3e-9], [0.5e-9, 1.2e-9, 3.4e-9]) == pytest.approx([0.2e-9, 0.4e-9])
    clk = clock_edges(100e-12, 50)
    assert div.edge_delays(clk, [clk[5] + 25e-12, clk[9] + 30e-12]) == pytest.approx([25e-12, 30e-12])
    with pytest.raises(fb.BenchError):
        div.edge_delays(clk, [clk[0] - 1e-12])


def test_mean_power_known_answer_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -100e-6, -300e-6)
    assert div.mean_power(time, current, 0.7, 1e-9, 4e-9) == pytest.approx(70e-6)
    assert div.mean_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7 * 200e-6, rel=1e-3)
    with pytest.raises(fb.BenchError):
        div.mean_power(time, current, 0.7, 9e-9, 11e-9)


# search

@pytest.mark.parametrize("threshold", [-1, 0, 2, 5])
def test_highest_passing_finds_the_last_pass_in_few_runs(threshold):
    frequencies = (7.9, 9.0, 10.0, 11.0, 12.0, 14.0)
    tried = []

    def passes_at(frequency):
        tried.append(frequency)
        return frequencies.index(frequency) <= threshold

    found = div.highest_passing(frequencies, passes_at)
    assert found == (frequencies[threshold] if threshold >= 0 else None)
    assert len(tried) <= int(np.ceil(np.log2(len(frequencies) + 1)))


def test_headroom_known_answer_and_sign():
    assert div.headroom_pct(11e9, 10e9) == pytest.approx(10.0)
    assert div.headroom_pct(10e9, 11e9) == pytest.approx(-9.0909, rel=1e-4)
    # a factor of 2 either way is far off
    assert div.headroom_pct(22e9, 10e9) == pytest.approx(120.0)
    assert div.headroom_pct(0.0, 10e9) == pytest.approx(-100.0)


@pytest.mark.parametrize("highest, fastest", [(11e9, 0.0), (11e9, -1e9), (np.nan, 10e9),
                                              (11e9, np.inf)])
def test_headroom_refuses_garbled_input(highest, fastest):
    with pytest.raises(fb.BenchError):
        div.headroom_pct(highest, fastest)


def fake_checks(monkeypatch, fastest_hz, limit_ghz):
    """reach() on a ring of `fastest_hz` and a divider that counts every ratio up to limit_ghz;
    returns the frequencies run and the sequences and delays used."""
    runs = []
    monkeypatch.setattr(div, "fastest_band", lambda *args: fastest_hz)

    def sequence_check(folder, header, netlist, vdd, frequency_ghz, sequence, delay, name):
        runs.append((frequency_ghz, sequence, delay))
        good = frequency_ghz <= limit_ghz
        return {"errors": 0 if good else 3, "checked": len(sequence), "wrong": [],
                "window": np.array([0.31e-9, 0.32e-9]), "high": np.array([50e-12]),
                "power": None, "delay": None}

    monkeypatch.setattr(div, "sequence_check", sequence_check)
    return runs


@pytest.mark.parametrize("limit, factor", [(100.0, 1.25), (12.0, 1.1), (10.5, 1.0), (9.0, 0.0)])
def test_reach_runs_at_the_ring_and_searches_the_right_way(monkeypatch, limit, factor):
    runs = fake_checks(monkeypatch, 10e9, limit)
    found = div.reach("folder", "header", "cells", VDD)
    frequencies = [run[0] for run in runs]
    # the reach check comes first, at 1.1 times the ring's fastest band, every ratio, early d
    assert frequencies[0] == pytest.approx(11.0)
    assert all(run[1] == div.SEQUENCE and run[2] == div.EARLY_PS for run in runs)
    assert len(runs) == 2
    assert frequencies[1] == pytest.approx(12.5 if limit >= 11.0 else 10.0)
    assert found["factor"] == factor
    assert found["headroom_pct"] == pytest.approx(100 * factor - 100)
    assert found["fastest_hz"] == 10e9
    assert (found["top"]["errors"] == 0) == (limit >= 11.0)


def test_reach_follows_the_measured_band(monkeypatch):
    runs = fake_checks(monkeypatch, 6e9, 7.0)
    found = div.reach("folder", "header", "cells", VDD)
    assert [run[0] for run in runs] == pytest.approx([6.6, 7.5])
    assert found["headroom_pct"] == pytest.approx(10.0)


def test_headroom_writes_its_cells_in_a_folder_of_its_own(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(fb, "write_spiceinit", lambda folder: None)

    def reach(folder, header, netlist, vdd):
        seen.append((folder, Path(netlist).read_text(), vdd))
        return {"headroom_pct": 17.5}

    monkeypatch.setattr(div, "reach", reach)
    assert div.headroom(tmp_path, "header", "* cells\n", 0.665) == 17.5
    folder, text, vdd = seen[0]
    assert folder == tmp_path / "div_headroom" and text == "* cells\n" and vdd == 0.665


def test_first_whole_cycle_skips_the_short_start():
    assert div.first_whole_cycle([1, 4, 20, 20], 20) == 3
    assert div.first_whole_cycle([20, 20], 20) == 1
    assert div.first_whole_cycle([1, 4, 19, 21], 20) is None
    assert div.first_whole_cycle([], 20) is None


# whole run on a model of the divider

def parse_pins(text, grid):
    pins = []
    for bit in range(5):
        match = re.search(rf"vbit{bit} pin_bar{bit} 0 pwl\(([^)]*)\)", text)
        fields = match.group(1).split()
        times = [float(f.rstrip("n")) * (1e-9 if f.endswith("n") else 1) for f in fields[0::2]]
        levels = [float(f) for f in fields[1::2]]
        times.append(grid[-1] + 1e-9)
        levels.append(levels[-1])
        pins.append(VDD - np.interp(grid, times, levels))
    return pins


def divider_model(latency=1, slip_at=None):
    """A simulate() stand-in: a divider counting the ratio on its pins with the given latency."""

    def simulate(folder, header, netlist, vdd, frequency_ghz, cycles, pins, name, power=False):
        period = 1e-9 / frequency_ghz
        stop = div.stop_time(frequency_ghz, cycles) * 1e-9
        grid = np.arange(0, stop, period / 40)
        pin_levels = parse_pins(pins, grid)
        clk_edges = div.CLOCK_START_NS * 1e-9 + period * np.arange(int(cycles) + 2)
        out_edges = [clk_edges[2] + 20e-12]
        history = []
        while True:
            ratio = div.ratios_at(grid, pin_levels, vdd / 2, [out_edges[-1]])[0]
            history.append(ratio)
            length = history[max(0, len(history) - latency)]
            if slip_at is not None and len(out_edges) == slip_at:
                length += 1
            following = out_edges[-1] + length * period
            if following > stop - 2 * period:
                break
            out_edges.append(following)
        clk_t, clk_v = ramps(sorted([(t, 1) for t in clk_edges] + [(t + period / 2, 0) for t in clk_edges]))
        clk = np.interp(grid, clk_t, clk_v)
        out_t, out_v = ramps(sorted([(t, 1) for t in out_edges] + [(t + period, 0) for t in out_edges]))
        out = np.interp(grid, out_t, out_v)
        if power:
            # 10 uA drawn from the supply, negative as ngspice gives a source's branch current
            return grid, [clk, out, *pin_levels, np.full_like(grid, -10e-6)]
        return grid, [clk, out, *pin_levels]

    return simulate


def test_run_sequence_on_a_model_that_counts_right(monkeypatch, tmp_path):
    monkeypatch.setattr(div, "simulate", divider_model(latency=1))
    delays = [div.LATE_PS] * len(div.SEQUENCE)
    result = div.run_sequence(tmp_path, None, None, VDD, 7.2, div.SEQUENCE, delays, "model")
    assert result["errors"] == 0
    assert result["power"] == pytest.approx(VDD * 10e-6)
    assert result["delay"] == pytest.approx(20e-12, abs=1e-12)
    assert result["checked"] >= len(div.SEQUENCE)
    assert div.passes(result)
    assert result["window"][-1] == pytest.approx(div.LATE_PS * 1e-12 - div.EDGE_PS * 0.5e-12, abs=3e-12)
    assert result["high"].min() == pytest.approx(1e-9 / 7.2, rel=0.02)


def test_run_sequence_catches_a_late_divider(monkeypatch, tmp_path):
    monkeypatch.setattr(div, "simulate", divider_model(latency=2))
    delays = [div.EARLY_PS] * len(div.SEQUENCE)
    result = div.run_sequence(tmp_path, None, None, VDD, 4.0, div.SEQUENCE, delays, "model")
    assert result["errors"] > 0
    assert not div.passes(result)


def test_run_sequence_catches_one_slipped_cycle(monkeypatch, tmp_path):
    monkeypatch.setattr(div, "simulate", divider_model(latency=1, slip_at=10))
    delays = [div.LATE_PS] * len(div.SEQUENCE)
    result = div.run_sequence(tmp_path, None, None, VDD, 7.2, div.SEQUENCE, delays, "model")
    assert result["errors"] >= 1
    assert not div.passes(result)


def test_sequence_holds_every_ratio_and_the_crossings():
    assert set(div.SEQUENCE) == set(div.RATIOS)
    pairs = set(zip(div.SEQUENCE[:-1], div.SEQUENCE[1:]))
    assert {(15, 16), (16, 14), (13, 28), (28, 15), (24, 13)} <= pairs
    assert {13, 14, 15} <= {a for a, b in pairs if (a ^ b) & 0b01000}


def test_early_sequence_flips_the_bits_read_after_the_edge():
    flips = [a ^ b for a, b in zip(div.EARLY_SEQUENCE[:-1], div.EARLY_SEQUENCE[1:])]
    for bit in (0, 1, 4):
        assert sum((flip >> bit) & 1 for flip in flips) >= 3
    assert set(div.EARLY_SEQUENCE) <= set(div.RATIOS)


# missing or garbled input

def test_simulate_fails_without_a_waveform(monkeypatch, tmp_path):
    monkeypatch.setattr(fb, "run_deck", lambda folder, name, text: f"{fb.DONE_MARK}\n")
    with pytest.raises(fb.BenchError):
        div.simulate(tmp_path, "h", "n", VDD, 7.2, 10, div.pin_sources(VDD, 20, [], []), "empty")


def test_simulate_fails_on_a_garbled_waveform(monkeypatch, tmp_path):
    def run_deck(folder, name, text):
        Path(folder, f"{name}.txt").write_text("0 0 0 0.7\n1e-12 0 1e-12 nan_or_text oops\n")
        return f"{fb.DONE_MARK}\n"

    monkeypatch.setattr(fb, "run_deck", run_deck)
    with pytest.raises(fb.BenchError):
        div.simulate(tmp_path, "h", "n", VDD, 7.2, 10, div.pin_sources(VDD, 20, [], []), "garbled")


def test_a_run_that_stopped_fails(tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n" + fb.DONE_MARK + "\n"
    with pytest.raises(fb.BenchError):
        fb.check_log(log, "run")


def flat(folder, header, netlist, vdd, frequency_ghz, cycles, pins, name, power=False):
    grid = np.linspace(0, 10e-9, 100)
    return grid, [np.zeros(100)] * (8 if power else 7)


def test_settle_fails_when_out_never_rises(monkeypatch, tmp_path):
    monkeypatch.setattr(div, "simulate", flat)
    with pytest.raises(div.CountFailure):
        div.settle_run(tmp_path, None, None, VDD, 7.2, "flat")


def test_a_divider_that_stops_fails_the_frequency_but_a_failed_simulation_fails_the_bench(
        monkeypatch, tmp_path):
    monkeypatch.setattr(div, "simulate", flat)
    args = (tmp_path, None, None, VDD, 12.0, div.SEQUENCE, div.EARLY_PS, "x")
    result = div.sequence_check(*args)
    assert result["errors"] == len(div.SEQUENCE) and not div.passes(result)

    def stopped(*_, **__):
        raise fb.BenchError("run.log: Timestep too small")

    monkeypatch.setattr(div, "simulate", stopped)
    with pytest.raises(fb.BenchError):
        div.sequence_check(*args)
    assert div.failed_run(div.SEQUENCE)["errors"] == len(div.SEQUENCE)


def test_bench_exits_nonzero_outside_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(BENCHES / "div.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_bench_exits_nonzero_on_a_header_without_vdd(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* nokit\n.param rscale=1 cscale=1 cwire=1e-16\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* empty\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(BENCHES / "div.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_slow_clocks_keep_the_tight_charge_tolerance():
    assert ".options chgtol=1e-18" in div.deck("h", "n", VDD, 4.0, 10, "w.txt", "")
    assert ".options chgtol=1e-16" in div.deck("h", "n", VDD, 7.2, 10, "w.txt", "")
