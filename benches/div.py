"""Flam divider bench: every ratio 13 to 28 in a sequence with jumps, and the reach over the ring."""

import sys
from pathlib import Path

import numpy as np

import flam_bench as fb
import vco

RATIOS = tuple(range(13, 29))
LATENCY = 1

# ratio held from power-up; the sequence starts after its first whole cycle
SETTLE_RATIO = 20
# clk cycles of the settle run: out may toggle before the clock starts and count short at first
SETTLE_RUN_CYCLES = 2 * SETTLE_RATIO + 8

# Every ratio, the 15/16 crossing both ways, and jumps out of the short cycles (13 to 15),
# which read the next ratio soonest after it was set.
SEQUENCE = (13, 28, 15, 16, 14, 23, 13, 17, 22, 18, 25, 19, 26, 21, 27, 20, 24, 13)

# An early change only meets the reads made just after out's edge (d0, d1 and the
# extension bit d4), so the bottom of the clock range runs a shorter sequence that flips them.
EARLY_SEQUENCE = (13, 28, 15, 16, 21, 14, 27, 20, 13)

# d changes this long after out's rising edge, at the pins
WINDOW_NS = (0.3, 1.0)
EARLY_PS = 315
LATE_PS = 980
# the pin driver's input ramps over EDGE_PS, ending at the target time
EDGE_PS = 20

# Locked range. Late changes matter at its top (1.1 times the design's 6.5 GHz), where a
# cycle of 13 is shortest; early ones at its bottom, where the first cell reads d0 last.
LOCKED_CHECKS = ((7.2, SEQUENCE, LATE_PS), (4.0, EARLY_SEQUENCE, EARLY_PS))

# Reach: every ratio at 1.1 times the ring's fastest band at 0.5 V. Only band search and trim
# run there, with d held, and the modulator runs in lock alone, so d changes early here. A
# late change can't be met at this rate: a cycle of 13 at 13 GHz ends 20 ps after 980 ps.
FAST_BAND = 31
FAST_VTUNE = 0.5
REACH = 1.1
# Headroom search in multiples of the fastest band, above the reach or below it. One run each
# way, since each takes about 80 CPU seconds and the model bench runs this search too.
UP_FACTORS = (1.25,)
DOWN_FACTORS = (1.0,)

STEPS_PER_PERIOD = 50
# charge tolerance of the transient, tighter for clocks below SLOW_GHZ (see the deck)
CHGTOL = 1e-16
SLOW_CHGTOL = 1e-18
SLOW_GHZ = 5.0
RAMP_NS = 0.5
CLOCK_START_NS = 1.0


class CountFailure(fb.BenchError):
    """The divider did not run as a divider: too few out edges, or a start-up that moved."""


def change_schedule(anchor, period, ratios, delays):
    """Times at which each new ratio is put on the pins, and the out edges this assumes.

    The run is expected to count right with the stated latency: the ratio present at an out
    edge sets the length of the cycle that starts there. anchor is the out edge after which
    ratios[0] is applied.
    """
    edges = [anchor]
    present = SETTLE_RATIO
    changes = []
    for ratio, delay in zip(ratios, delays):
        changes.append(edges[-1] + delay * 1e-12)
        edges.append(edges[-1] + present * period)
        present = ratio
    return np.array(changes), np.array(edges)


def pin_sources(vdd, initial, changes, ratios):
    """PWL sources for the complement of each ratio bit, ramping over EDGE_PS at each change."""
    lines = []
    for bit in range(5):
        level = vdd * (1 - ((initial >> bit) & 1))
        points = [f"0 {level:.4f}"]
        for time, ratio in zip(changes, ratios):
            new = vdd * (1 - ((ratio >> bit) & 1))
            if new == level:
                continue
            start = time - EDGE_PS * 1e-12
            points.append(f"{start * 1e9:.6f}n {level:.4f}")
            points.append(f"{(start + EDGE_PS * 1e-12) * 1e9:.6f}n {new:.4f}")
            level = new
        lines.append(f"vbit{bit} pin_bar{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(header, netlist, vdd, frequency_ghz, stop_ns, waveform, pins, power=False):
    period_ps = 1e3 / frequency_ghz
    edge_ps = 0.2 * period_ps
    high_ps = 0.5 * period_ps - edge_ps
    step_ps = period_ps / STEPS_PER_PERIOD
    vectors = "v(clk) v(out) v(d0) v(d1) v(d2) v(d3) v(d4)"
    if power:
        vectors += " i(vdivider)"
    return f"""Flam divider: ratio sequence at {frequency_ghz:g} GHz
.include {header}
.include {netlist}

* supplies from zero, so the operating point is the unpowered state
vdivider vdd_div 0 pwl(0 0 {RAMP_NS}n {vdd})
vbench vdd 0 pwl(0 0 {RAMP_NS}n {vdd})

* ring node stand-in: finite edges through a source resistance, into the divider's buffer
vclock clock_source 0 pulse(0 {vdd} {CLOCK_START_NS}n {edge_ps:.3f}p {edge_ps:.3f}p {high_ps:.3f}p {period_ps:.3f}p)
rclock clock_source clock_in 1k
* 2 fF of the ring node's own load, far below the real node's
Cring clock_in 0 2f
Xbuffer vdd 0 clock_in clk flam_buf

Xdivider vdd_div 0 clk d0 d1 d2 d3 d4 out flam_div

* loads: the PFD's fb input (an inverter of 4 fins) and the logic's clock pins
Nfb_n fb_stage out 0 0 nmos_rvt nfin=4
Nfb_p fb_stage out vdd vdd pmos_rvt nfin=4
Clogic out 0 3f

* wire load on every net between blocks, as at the top level
Cw_clock_in clock_in 0 {{cwire}}
Cw_clk clk 0 {{cwire}}
Cw_out out 0 {{cwire}}
Cw_d0 d0 0 {{cwire}}
Cw_d1 d1 0 {{cwire}}
Cw_d2 d2 0 {{cwire}}
Cw_d3 d3 0 {{cwire}}
Cw_d4 d4 0 {{cwire}}

* modulator stand-in: scheduled levels through the kit inverters that drive the d pins
{pins}
Nd0_n d0 pin_bar0 0 0 nmos_rvt nfin=2
Nd0_p d0 pin_bar0 vdd vdd pmos_rvt nfin=2
Nd1_n d1 pin_bar1 0 0 nmos_rvt nfin=2
Nd1_p d1 pin_bar1 vdd vdd pmos_rvt nfin=2
Nd2_n d2 pin_bar2 0 0 nmos_rvt nfin=2
Nd2_p d2 pin_bar2 vdd vdd pmos_rvt nfin=2
Nd3_n d3 pin_bar3 0 0 nmos_rvt nfin=2
Nd3_p d3 pin_bar3 vdd vdd pmos_rvt nfin=2
Nd4_n d4 pin_bar4 0 0 nmos_rvt nfin=2
Nd4_p d4 pin_bar4 vdd vdd pmos_rvt nfin=2

* The default chgtol (10 fC) exceeds every node charge on this kit, so trap integration
* would run without charge error control, ring on fast nodes and end in a time step too small.
* 0.1 fC keeps the control on at half the CPU of 1e-18, with the same edges within 0.2 ps at
* 10 GHz. At 4 GHz it stalled on the clock input at tt and ss_cold, so slow clocks keep 1e-18.
.options chgtol={CHGTOL if frequency_ghz >= SLOW_GHZ else SLOW_CHGTOL:g}

.control
tran {step_ps:.4f}p {stop_ns:.4f}n 0 {step_ps:.4f}p
wrdata {waveform} {vectors}
echo {fb.DONE_MARK}
.endc
.end
"""


def count_cycles(clk_rises, out_rises):
    """Input periods in each output cycle: clk rising edges after one out edge, up to the next."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    if len(out_rises) < 2:
        return np.zeros(0, dtype=int)
    after = np.searchsorted(clk_rises, out_rises, side="right")
    return np.diff(after).astype(int)


def ratios_at(time, pins, level, times):
    """The ratio d4..d0 that the pins hold at each of the given times."""
    if len(pins) != 5:
        raise fb.BenchError(f"{len(pins)} d pins, expected 5")
    value = np.zeros(len(times), dtype=int)
    for bit, pin in enumerate(pins):
        value += (np.interp(times, time, pin) > level).astype(int) << bit
    return value


def change_delays(time, pins, level, out_rises):
    """Delay of every d pin change after the last out rising edge before it.

    Changes before out's first rising edge belong to power-up and are left out.
    """
    out_rises = np.asarray(out_rises, dtype=float)
    if len(out_rises) == 0:
        raise fb.BenchError("out never rose")
    delays = []
    for pin in pins:
        for edge in ("rise", "fall"):
            changes = fb.crossings(time, pin, level, edge)
            changes = changes[changes > out_rises[0]]
            index = np.searchsorted(out_rises, changes, side="right") - 1
            delays.extend(changes - out_rises[index])
    return np.sort(np.array(delays, dtype=float))


def check_ratios(counts, ratios, latency, first, needed):
    """Cycles that counted wrong, and cycles checked.

    The ratio present at out edge j was set after edge j - 1; with latency L it sets the
    length of the cycle from edge j - 1 + L to edge j + L. Cycles from `first` on are checked,
    and each of the `needed` cycles that the run did not reach counts as an error.
    """
    counts = np.asarray(counts, dtype=int)
    ratios = np.asarray(ratios, dtype=int)
    if latency < 1:
        raise ValueError("latency is a whole number of cycles, at least 1")
    wrong = []
    checked = 0
    for cycle in range(first, len(counts)):
        source = cycle - latency + 1
        if source < 0 or source >= len(ratios):
            continue
        checked += 1
        if counts[cycle] != ratios[source]:
            wrong.append((cycle, int(ratios[source]), int(counts[cycle])))
    missing = max(0, needed - checked)
    return len(wrong) + missing, max(checked, needed), wrong


def high_times(out_rises, out_falls):
    """High time of out after each rising edge that has a falling edge after it."""
    out_falls = np.asarray(out_falls, dtype=float)
    highs = []
    for rise in out_rises:
        later = out_falls[out_falls > rise]
        if len(later):
            highs.append(later[0] - rise)
    return np.array(highs, dtype=float)


def edge_delays(clk_rises, out_rises):
    """Delay from the last clk rising edge to each out rising edge."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    index = np.searchsorted(clk_rises, out_rises, side="left") - 1
    if np.any(index < 0):
        raise fb.BenchError("out rose before the first clk edge")
    return np.asarray(out_rises) - clk_rises[index]


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged from start to stop; current is the source's branch current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise fb.BenchError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    # a source delivering power carries negative branch current in ngspice
    return -vdd * charge / (stop - start)


def stop_time(frequency_ghz, cycles):
    return CLOCK_START_NS + 0.5 + cycles / frequency_ghz


def simulate(folder, header, netlist, vdd, frequency_ghz, cycles, pins, name, power=False):
    waveform = f"{name}.txt"
    text = deck(header, netlist, vdd, frequency_ghz, stop_time(frequency_ghz, cycles), waveform,
                pins, power)
    fb.run_deck(folder, name, text)
    return fb.read_wrdata(Path(folder, waveform), 8 if power else 7)


def first_whole_cycle(counts, ratio):
    """Index of the out edge that ends the first cycle of `ratio` clk periods, or None."""
    whole = np.nonzero(np.asarray(counts) == ratio)[0]
    return int(whole[0]) + 1 if len(whole) else None


def settle_run(folder, header, netlist, vdd, frequency_ghz, name):
    """A run that holds the settle ratio: its out edges and the anchor, the edge that ends its
    first whole cycle, for scheduling the sequence, and the supply power and clk-to-out delay
    over that cycle."""
    pins = pin_sources(vdd, SETTLE_RATIO, [], [])
    time, (clk, out, *_, current) = simulate(folder, header, netlist, vdd, frequency_ghz,
                                             SETTLE_RUN_CYCLES, pins, name, power=True)
    level = vdd / 2
    out_rises = fb.crossings(time, out, level, "rise")
    clk_rises = fb.crossings(time, clk, level, "rise")
    counts = count_cycles(clk_rises, out_rises)
    anchor = first_whole_cycle(counts, SETTLE_RATIO)
    if anchor is None:
        raise CountFailure(f"{name}: counted {counts.tolist()} while settling at {SETTLE_RATIO}")
    cycle = out_rises[anchor - 1:anchor + 1]
    return {"edges": out_rises, "anchor": anchor, "power": mean_power(time, current, vdd, *cycle),
            "delay": float(np.mean(edge_delays(clk_rises, cycle)))}


def run_sequence(folder, header, netlist, vdd, frequency_ghz, sequence, delays, name):
    """One run through the sequence: counts checked, the pins' change times and out's high time."""
    if len(sequence) != len(delays):
        raise fb.BenchError("one delay is needed for every ratio of the sequence")
    period = 1e-9 / frequency_ghz
    settle = settle_run(folder, header, netlist, vdd, frequency_ghz, f"{name}_settle")
    anchor = settle["anchor"]
    start = settle["edges"][anchor]
    changes, _ = change_schedule(start, period, sequence, delays)
    pins = pin_sources(vdd, SETTLE_RATIO, changes, sequence)
    # the cycle after the anchor still holds the settle ratio
    cycles = (start - CLOCK_START_NS * 1e-9) / period + SETTLE_RATIO + sum(sequence) + 2
    time, (clk, out, *pin_waves) = simulate(folder, header, netlist, vdd, frequency_ghz,
                                            int(np.ceil(cycles)), pins, name)

    level = vdd / 2
    clk_rises = fb.crossings(time, clk, level, "rise")
    out_rises = fb.crossings(time, out, level, "rise")
    if len(out_rises) <= anchor or abs(out_rises[anchor] - start) > 1e-12:
        raise CountFailure(f"{name}: the run did not start up as its settle run did")
    counts = count_cycles(clk_rises, out_rises)
    present = ratios_at(time, pin_waves, level, out_rises)
    errors, checked, wrong = check_ratios(counts, present, LATENCY, anchor + 1,
                                          len(sequence))
    window = change_delays(time, pin_waves, level, out_rises)
    highs = high_times(out_rises, fb.crossings(time, out, level, "fall"))
    return {"errors": errors, "checked": checked, "wrong": wrong, "window": window, "high": highs,
            "power": settle["power"], "delay": settle["delay"]}


def window_holds(window):
    return (len(window) > 0 and window[0] >= WINDOW_NS[0] * 1e-9
            and window[-1] <= WINDOW_NS[1] * 1e-9)


def passes(result):
    return result["errors"] == 0 and window_holds(result["window"])


def failed_run(sequence):
    """The result of a run in which the divider never counted: every cycle wrong."""
    return {"errors": len(sequence), "checked": len(sequence), "wrong": [],
            "window": np.zeros(0), "high": np.zeros(0), "power": None, "delay": None}


def check_name(prefix, frequency):
    return f"{prefix}_{frequency:.3g}ghz".replace(".", "p")


def sequence_check(folder, header, netlist, vdd, frequency_ghz, sequence, delay, name):
    """run_sequence with one change delay, a divider that never counted taken as all wrong."""
    try:
        result = run_sequence(folder, header, netlist, vdd, frequency_ghz, sequence,
                              [delay] * len(sequence), name)
    except CountFailure as failure:
        print(failure, file=sys.stderr)
        result = failed_run(sequence)
    for cycle, expected, counted in result["wrong"]:
        print(f"{name}: cycle {cycle} counted {counted} for {expected}", file=sys.stderr)
    return result


def highest_passing(frequencies, passes_at):
    """Bisection over an ascending list whose first entries pass: the last that passes, or None.

    The pass or fail of each frequency is taken to be monotonic, so at most
    ceil(log2(len + 1)) runs are made.
    """
    low, high = -1, len(frequencies)
    while high - low > 1:
        middle = (low + high) // 2
        if passes_at(frequencies[middle]):
            low = middle
        else:
            high = middle
    return frequencies[low] if low >= 0 else None


def headroom_pct(highest_hz, fastest_hz):
    """Highest frequency at which every ratio counts, over the fastest band's, less 100 %."""
    if not (np.isfinite(highest_hz) and np.isfinite(fastest_hz)) or fastest_hz <= 0:
        raise fb.BenchError(f"no headroom from {highest_hz} Hz over {fastest_hz} Hz")
    return 100 * highest_hz / fastest_hz - 100


def fastest_band(folder, header, netlist, vdd):
    """The ring's fastest band at the top of the tuning range, in Hz, with its buffers."""
    frequency, _ = vco.measure(folder, header, netlist, vdd, FAST_BAND, FAST_VTUNE,
                               vco.FIRST_GUESS_HZ, vco.FIRST_START_S)
    return frequency


def reach(folder, header, netlist, vdd):
    """The fastest band, the check of every ratio at REACH times it, and the highest multiple
    of it at which every ratio counts (0 where none of those tried does)."""
    fastest = fastest_band(folder, header, netlist, vdd)
    print(f"band {FAST_BAND} at {FAST_VTUNE:.2f} V: {fastest / 1e9:.4f} GHz", flush=True)

    def run(factor):
        frequency = round(factor * fastest / 1e9, 3)
        result = sequence_check(folder, header, netlist, vdd, frequency, SEQUENCE, EARLY_PS,
                                check_name("reach", frequency))
        print(f"every ratio at {frequency:.3f} GHz ({factor:g} x the fastest band):"
              f" {'counts' if passes(result) else 'fails'}", flush=True)
        return result

    top = run(REACH)
    if passes(top):
        factor = highest_passing(UP_FACTORS, lambda factor: passes(run(factor))) or REACH
    else:
        factor = highest_passing(DOWN_FACTORS, lambda factor: passes(run(factor))) or 0.0
    return {"fastest_hz": fastest, "top": top, "factor": factor,
            "headroom_pct": headroom_pct(factor * fastest, fastest)}


def headroom(folder, header, netlist_text, vdd):
    """div.headroom_pct for the model bench: netlist_text must hold flam_bias, flam_vco,
    flam_buf and flam_div. Runs in a folder of its own below `folder`."""
    folder = Path(folder) / "div_headroom"
    folder.mkdir(parents=True, exist_ok=True)
    fb.write_spiceinit(folder)
    cells = folder / "cells.spice"
    cells.write_text(netlist_text)
    return reach(folder, header, cells, vdd)["headroom_pct"]


def main():
    header, netlist = fb.corner_files()
    vdd = fb.corner_params(header.read_text())["vdd"]
    folder = fb.work_folder("div")

    # every ratio at the reach over the ring, then at both ends of the locked range
    found = reach(folder, header, netlist, vdd)
    reach_cpu = sum(fb.CPU_SECONDS.values())
    results = [found["top"]]
    for frequency, sequence, delay in LOCKED_CHECKS:
        results.append(sequence_check(folder, header, netlist, vdd, frequency, sequence, delay,
                                      check_name("locked", frequency)))
    errors = sum(result["errors"] for result in results)
    checked = sum(result["checked"] for result in results)
    window = np.sort(np.concatenate([result["window"] for result in results]))
    highs = np.concatenate([result["high"] for result in results])
    if errors == 0 and not window_holds(window):
        raise fb.BenchError(
            f"d changed {window[0] * 1e9:.3f} to {window[-1] * 1e9:.3f} ns after out, "
            f"outside {WINDOW_NS[0]} to {WINDOW_NS[1]} ns"
        )

    fb.figure("ratio_errors", errors)
    fb.figure("ratios_checked", checked)
    fb.figure("fastest_band_ghz", found["fastest_hz"] / 1e9)
    fb.figure("fmax_ghz", found["factor"] * found["fastest_hz"] / 1e9)
    fb.figure("headroom_pct", found["headroom_pct"])
    # left out when no run counted, so that a row on them fails rather than reads a stale value
    if len(window):
        fb.figure("d_change_min_ns", window[0] * 1e9)
        fb.figure("d_change_max_ns", window[-1] * 1e9)
    if len(highs):
        fb.figure("out_high_min_ps", highs.min() * 1e12)
    # power and clk-to-out at 7.2 GHz and the settle ratio, from the late check's settle run
    late = results[1]
    if late["power"] is not None:
        fb.figure("clk_to_out_ps", late["delay"] * 1e12)
        fb.figure("power_uw", late["power"] * 1e6)
    print(f"CPU of the simulations: {sum(fb.CPU_SECONDS.values()):.0f} s, of which the ring and"
          f" the reach {reach_cpu:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
