"""Flam divider bench: every ratio 13 to 28 in a sequence with jumps, and the highest input frequency."""

import sys
from pathlib import Path

import numpy as np

import flam_bench as fb

RATIOS = tuple(range(13, 29))
LATENCY = 1

# ratio held from power-up while the chain settles; the sequence starts after this many out edges
SETTLE_RATIO = 20
SETTLE_CYCLES = 3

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

# Late changes matter at the top clock (1.1 times the fastest band), where a cycle of 13 is
# shortest; early ones at the bottom of the locked range, where the first cell reads d0 last.
CHECKS = ((7.2, SEQUENCE, LATE_PS), (4.0, EARLY_SEQUENCE, EARLY_PS))
# highest frequency by bisection over these, above or below the top check (7.9 GHz is
# 10 % above 1.1 times the fastest band's design frequency of 6.5 GHz)
UP_GHZ = (7.9, 9.0, 10.0, 11.0, 12.0, 14.0)
DOWN_GHZ = (4.5, 5.0, 5.5, 6.0, 6.5, 7.0)

POWER_GHZ = 6.0
POWER_RATIO = 24
POWER_CYCLES = 2

STEPS_PER_PERIOD = 50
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
Xbuffer vdd 0 clock_in clk flam_buf

Xdivider vdd_div 0 clk d0 d1 d2 d3 d4 out flam_div

* loads: the PFD's fb input (an inverter of 4 fins) and the logic's clock pins
Nfb_n fb_stage out 0 0 nmos_rvt nfin=4
Nfb_p fb_stage out vdd vdd pmos_rvt nfin=4
Clogic out 0 3f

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
.options chgtol=1e-18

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


def settle_edges(folder, header, netlist, vdd, frequency_ghz, name):
    """Out edges of a run that holds the settle ratio, for scheduling the sequence."""
    cycles = (SETTLE_CYCLES + 1) * SETTLE_RATIO + 10
    pins = pin_sources(vdd, SETTLE_RATIO, [], [])
    time, (clk, out, *_) = simulate(folder, header, netlist, vdd, frequency_ghz, cycles, pins,
                                    name)
    out_rises = fb.crossings(time, out, vdd / 2, "rise")
    if len(out_rises) < SETTLE_CYCLES + 1:
        raise CountFailure(f"{name}: only {len(out_rises)} out edges while settling")
    return out_rises


def run_sequence(folder, header, netlist, vdd, frequency_ghz, sequence, delays, name):
    """One run through the sequence: counts checked, the pins' change times and out's high time."""
    if len(sequence) != len(delays):
        raise fb.BenchError("one delay is needed for every ratio of the sequence")
    period = 1e-9 / frequency_ghz
    settled = settle_edges(folder, header, netlist, vdd, frequency_ghz, f"{name}_settle")
    changes, _ = change_schedule(settled[SETTLE_CYCLES], period, sequence, delays)
    pins = pin_sources(vdd, SETTLE_RATIO, changes, sequence)
    cycles = (settled[SETTLE_CYCLES] - CLOCK_START_NS * 1e-9) / period + sum(sequence) + 2 * max(RATIOS)
    time, (clk, out, *pin_waves) = simulate(folder, header, netlist, vdd, frequency_ghz,
                                            int(np.ceil(cycles)), pins, name)

    level = vdd / 2
    clk_rises = fb.crossings(time, clk, level, "rise")
    out_rises = fb.crossings(time, out, level, "rise")
    if len(out_rises) <= SETTLE_CYCLES or abs(out_rises[SETTLE_CYCLES] - settled[SETTLE_CYCLES]) > 1e-12:
        raise CountFailure(f"{name}: the run did not start up as its settle run did")
    counts = count_cycles(clk_rises, out_rises)
    present = ratios_at(time, pin_waves, level, out_rises)
    errors, checked, wrong = check_ratios(counts, present, LATENCY, SETTLE_CYCLES + 1,
                                          len(sequence))
    window = change_delays(time, pin_waves, level, out_rises)
    highs = high_times(out_rises, fb.crossings(time, out, level, "fall"))
    return {"errors": errors, "checked": checked, "wrong": wrong, "window": window, "high": highs}


def window_holds(window):
    return (len(window) > 0 and window[0] >= WINDOW_NS[0] * 1e-9
            and window[-1] <= WINDOW_NS[1] * 1e-9)


def passes(result):
    return result["errors"] == 0 and window_holds(result["window"])


def failed_run(sequence):
    """The result of a run in which the divider never counted: every cycle wrong."""
    return {"errors": len(sequence), "checked": len(sequence), "wrong": [],
            "window": np.zeros(0), "high": np.zeros(0)}


def counts_right(folder, header, netlist, vdd, frequency_ghz, sequence, delays, name):
    """Whether every ratio counted right, with d changing inside its window."""
    try:
        return passes(run_sequence(folder, header, netlist, vdd, frequency_ghz, sequence,
                                   delays, name))
    except CountFailure:
        return False


def check_name(prefix, frequency):
    return f"{prefix}_{frequency:g}ghz".replace(".", "p")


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


def main():
    header, netlist = fb.corner_files()
    vdd = fb.corner_params(header.read_text())["vdd"]
    folder = fb.work_folder("div")

    # every ratio at both ends of the clock range
    errors = 0
    checked = 0
    window = []
    highs = []
    top_ok = False
    for frequency, sequence, delay in CHECKS:
        name = check_name("check", frequency)
        try:
            result = run_sequence(folder, header, netlist, vdd, frequency, sequence,
                                  [delay] * len(sequence), name)
        except CountFailure as failure:
            print(failure, file=sys.stderr)
            result = failed_run(sequence)
        errors += result["errors"]
        checked += result["checked"]
        window.extend(result["window"])
        highs.extend(result["high"])
        for cycle, expected, counted in result["wrong"]:
            print(f"{name}: cycle {cycle} counted {counted} for {expected}", file=sys.stderr)
        if frequency == max(check[0] for check in CHECKS):
            top_ok = passes(result)
    window = np.sort(window)
    if errors == 0 and not window_holds(window):
        raise fb.BenchError(
            f"d changed {window[0] * 1e9:.3f} to {window[-1] * 1e9:.3f} ns after out, "
            f"outside {WINDOW_NS[0]} to {WINDOW_NS[1]} ns"
        )

    # highest frequency with every ratio counting right, d changing late
    late = [LATE_PS] * len(SEQUENCE)

    def passes_at(frequency):
        return counts_right(folder, header, netlist, vdd, frequency, SEQUENCE, late,
                            check_name("search", frequency))

    top = max(check[0] for check in CHECKS)
    if top_ok:
        fmax = highest_passing(UP_GHZ, passes_at) or top
    else:
        fmax = highest_passing(DOWN_GHZ, passes_at) or 0.0

    # power and clk-to-out delay at a fixed ratio
    cycles = (SETTLE_CYCLES + POWER_CYCLES + 2) * POWER_RATIO
    pins = pin_sources(vdd, POWER_RATIO, [], [])
    time, (clk, out, *_, current) = simulate(folder, header, netlist, vdd, POWER_GHZ, cycles, pins,
                                             "power", power=True)
    level = vdd / 2
    out_rises = fb.crossings(time, out, level, "rise")
    clk_rises = fb.crossings(time, clk, level, "rise")
    if len(out_rises) < SETTLE_CYCLES + POWER_CYCLES + 1:
        raise fb.BenchError(f"only {len(out_rises)} out edges in the power run")
    measured = slice(SETTLE_CYCLES, SETTLE_CYCLES + POWER_CYCLES)
    counts = count_cycles(clk_rises, out_rises)[measured]
    if np.any(counts != POWER_RATIO):
        raise fb.BenchError(f"power run counted {counts.tolist()}, not {POWER_RATIO}")
    power = mean_power(time, current, vdd, out_rises[SETTLE_CYCLES],
                       out_rises[SETTLE_CYCLES + POWER_CYCLES])
    delay = edge_delays(clk_rises, out_rises[measured])

    fb.figure("ratio_errors", errors)
    fb.figure("ratios_checked", checked)
    fb.figure("fmax_ghz", fmax)
    # left out when no run counted, so that a row on them fails rather than reads a stale value
    if len(window):
        fb.figure("d_change_min_ns", window[0] * 1e9)
        fb.figure("d_change_max_ns", window[-1] * 1e9)
    if highs:
        fb.figure("out_high_min_ps", min(highs) * 1e12)
    fb.figure("clk_to_out_ps", float(np.mean(delay)) * 1e12)
    fb.figure("power_uw", power * 1e6)


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
