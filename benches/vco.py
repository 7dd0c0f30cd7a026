#!/usr/bin/env python3
"""Ring range: f(band, vtune) over the whole bank, with the bias and a buffer on every node; the
fixed current's settling from enable and the frequency step when the loop closes."""

import sys

import numpy as np

import flam_bench as fb

BANDS = 32
VTUNE_LOW = 0.2
VTUNE_HIGH = 0.5
VTUNE_MID = 0.35
KVCO_STEP = 0.05
KVCO_TARGET_HZ = 5e9

CYCLES = 20
LEAST_CYCLES = 15
STEPS_PER_CYCLE = 50
ATTEMPTS = 3
FIRST_GUESS_HZ = 14e9
FIRST_START_S = 2e-9
# the ring's own bias lines settle within about 15 cycles of full swing at the fastest band
SETTLE_S = 1.5e-9
# spread of the periods in a measured window, beyond which the ring is not settled
DRIFT = 0.05
# never coarser than the 4 ps step of the loop deck, which the blocks must stand
LONGEST_STEP_S = 4e-12

BUFFERS = ("flam_buf", "flam_buf", "flam_buf")
WIRED = ("iu_cp", "cp_mid", "iu_ring", "vlo", "vmid", "vhi", "vwl", "vwh",
         "p1", "p2", "p3", "div_clk", "clkout", "dummy", "en", "close")

# start-up run: enable, band search's band and vtune, then close
START_BAND = 16
# the supply ramps first: the operating point of the disabled ring fails at ss_cold
SUPPLY_RAMP_S = 1e-9
ENABLE_S = 5e-9
EDGE_S = 50e-12
# source impedance of the logic driving en and close
DRIVE_OHM = 1e3
CLOSE_S = ENABLE_S + 300e-9
# fixed current's final value over this window before close, averaged over the ring's ripple
FINAL_S = 40e-9
RIPPLE_S = 2e-9
SETTLE_TOLERANCE = 0.005
# the ring follows nsum within a few ns; the filter's 2 us time constant keeps a kick for long
AFTER_CLOSE_S = 20e-9
COUNT_S = 40e-9

# Ways to the operating point, tried in turn while the operating point itself fails. Source
# stepping fails on the bias at the cold corners, so plain gmin stepping goes first. A run
# counts only when its whole log is clean.
OP_OPTIONS = ("", "rshunt=1e12", "gminsteps=0")
OP_TROUBLE = ("initial timepoint", "operating point could not", "transient op failed")


def ring_deck(header, netlist, band, vtune, stop, step, raw, options="", buffers=BUFFERS,
              start_up=False):
    """One transient of the ring from its operating point, with every node buffered.

    With start_up the ring and its bias start from en low with the filter empty, and close
    rises later; otherwise both are steady from the start, close low."""
    high = "vdd 0" if start_up else "0 {vdd}"
    bits = "".join(
        f"Vb{bit} b{bit} {high}\n" if (band >> bit) & 1 else f"Vb{bit} b{bit} 0 0\n"
        for bit in range(5)
    )
    wires = "".join(f"Cw_{net} {net} 0 {{cwire}}\n" for net in WIRED)
    guesses = "".join(
        f".nodeset v(xbuf_{load}.bias)={{vdd/2}} v(xbuf_{load}.first)={{vdd/2}}"
        f" v(xbuf_{load}.second)={{vdd/2}} v({out})={{vdd/2}}\n"
        for load, out in (("div", "div_clk"), ("out", "clkout"), ("dummy", "dummy")))
    supply = "Vdd vdd 0 {vdd}"
    if start_up:
        supply = f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_S:.6e} {{vdd}})"
        controls = (f"Ven en_drive 0 PWL(0 0 {ENABLE_S:.6e} 0 {ENABLE_S + EDGE_S:.6e} {{vdd}})\n"
                    f"Ren en_drive en {DRIVE_OHM:g}\n"
                    f"Vclose close_drive 0 PWL(0 0 {CLOSE_S:.6e} 0 {CLOSE_S + EDGE_S:.6e} {{vdd}})\n"
                    f"Rclose close_drive close {DRIVE_OHM:g}\n")
        saves = "v(p1) v(en) v(close) v(xring.fix_src)"
        ring_guess = guesses = ""
    else:
        controls = "Ven en 0 {vdd}\nVclose close 0 0\n"
        saves = "v(p1) v(p2) v(clkout)"
        ring_guess = (".nodeset v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}\n"
                      ".nodeset v(xring.nsum)=0.42 v(xring.psum)=0.27 v(xring.tune_diode)=0.45\n"
                      ".nodeset v(xring.tune_mid)={vdd-0.03} v(xring.tcopy_mid)={vdd-0.03}\n")
    return f"""Flam ring, band {band}, vtune {vtune:.4f} V
.include {header}
.include {netlist}

* supply, enable, close, tuning voltage
{supply}
{controls}Vtune vtune 0 {vtune:.4f}
{bits}
* bias, with a diode input standing for the pump's
Xbias vdd 0 en iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias
Ncp_top cp_mid iu_cp vdd vdd pmos_rvt nfin=8
Ncp_bot iu_cp iu_cp cp_mid vdd pmos_rvt nfin=8

* ring and its three buffers: divider clock, clkout, dummy
Xring vdd 0 en close vtune iu_ring b0 b1 b2 b3 b4 p1 p2 p3 flam_vco
Xbuf_div vdd 0 p1 div_clk {buffers[0]}
Xbuf_out vdd 0 p2 clkout {buffers[1]}
Xbuf_dummy vdd 0 p3 dummy {buffers[2]}
* divider clock input, about 3 fF of gates
Cdiv div_clk 0 3f
Cclkout clkout 0 10f

* wire load on every net between blocks, as at the top level
{wires}
.options method=trap {options}
* guesses for the operating point
{ring_guess}{guesses}.control
set filetype=binary
tran {step:.4g} {stop:.4g} 0 {step:.4g}
write {raw} {saves}
echo {fb.DONE_MARK}
.endc
.end
"""


def run_from_op(folder, name, deck):
    """Run deck(options) with each way to the operating point until one gives a clean log.
    A failure after the operating point is final."""
    for options in OP_OPTIONS:
        try:
            return fb.run_deck(folder, name, deck(options))
        except fb.BenchError as error:
            if not any(word in str(error).lower() for word in OP_TROUBLE):
                raise
            failure = error
    raise failure


def start_time(time, wave, vdd):
    """First time the node swings past 90 % of the supply: the ring has reached full swing."""
    above = np.nonzero(np.asarray(wave) > 0.9 * vdd)[0]
    if len(above) == 0:
        raise fb.BenchError("the ring never reaches full swing: it does not oscillate")
    return float(np.asarray(time)[above[0]])


def check_steady(edges, where="the ring"):
    """Raise when the periods between the edges spread by more than DRIFT, as when the bias
    moves during the run."""
    periods = np.diff(np.asarray(edges, dtype=float))
    if len(periods) >= 2:
        spread = (periods.max() - periods.min()) / np.median(periods)
        if spread > DRIFT:
            raise fb.BenchError(f"{where}: periods spread by {100 * spread:.0f} % within the"
                                " window, so f is not settled")


def settled_frequency(time, wave, vdd, skip=2, settle=SETTLE_S):
    """Frequency from rising mid-supply crossings from `settle` after full swing, the whole
    cycles it spans, and the time of full swing."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    start = start_time(time, wave, vdd)
    keep = time >= start + settle
    edges = fb.crossings(time[keep], wave[keep], vdd / 2, "rise")[skip:]
    frequency = fb.frequency(time[keep], wave[keep], vdd / 2, skip=skip)
    check_steady(edges)
    return frequency, len(edges) - 1, start


def overlaps(low, high):
    """Overlap of each neighbouring pair of bands' spans, in % of the wider span.

    A gap between the spans gives a negative figure. A span that does not rise with vtune
    can't be judged and raises."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or len(low) < 2:
        raise fb.BenchError("spans need two equal lists of two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise fb.BenchError("a band has no frequency")
    width = high - low
    if np.any(width <= 0):
        band = int(np.nonzero(width <= 0)[0][0])
        raise fb.BenchError(f"band {band}: f does not rise from the low to the high vtune")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return 100 * shared / np.maximum(width[:-1], width[1:])


def kvco_band(low, high):
    """The band whose f at mid vtune, taken as the geometric mean of its span, is nearest
    the target."""
    middle = np.sqrt(np.asarray(low, dtype=float) * np.asarray(high, dtype=float))
    return int(np.argmin(np.abs(middle - KVCO_TARGET_HZ)))


def ripple_mean(time, signal, window=RIPPLE_S):
    """The signal on a uniform grid of its median step, averaged over a sliding window centred
    on each point; the grid's times and the means."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise fb.BenchError("a waveform needs rising times and as many values")
    # the median, since the steps around a source's breakpoints are far finer
    step = float(np.median(np.diff(time)))
    grid = np.arange(time[0], time[-1], step)
    points = max(1, int(round(window / step)))
    if points >= len(grid):
        raise fb.BenchError("the waveform is shorter than its averaging window")
    values = np.interp(grid, time, signal)
    sums = np.concatenate(([0.0], np.cumsum(values)))
    means = (sums[points:] - sums[:-points]) / points
    return grid[: len(means)] + (points - 1) * step / 2, means


def settling_time(time, signal, start, final_from, final_to, tolerance=SETTLE_TOLERANCE,
                  window=RIPPLE_S):
    """Time from `start` after which the ripple-averaged signal stays within `tolerance` of its
    mean over final_from to final_to. A signal not settled before that window raises."""
    centres, means = ripple_mean(time, signal, window)
    inside = (centres >= final_from) & (centres <= final_to)
    if not np.any(inside) or centres[0] > start:
        raise fb.BenchError("the run does not span the start and the final window")
    final = float(np.mean(means[inside]))
    if final == 0:
        raise fb.BenchError("the final value is zero")
    away = np.nonzero((np.abs(means / final - 1) > tolerance) & (centres <= final_to))[0]
    last = centres[away[-1]] if len(away) else start
    if last >= final_from:
        raise fb.BenchError("not settled before the final window")
    return max(last - start, 0.0), final


def frequency_between(time, wave, vdd, begin, end):
    """Mean frequency from the rising mid-supply crossings between two times."""
    edges = fb.crossings(time, wave, vdd / 2, "rise")
    edges = edges[(edges >= begin) & (edges <= end)]
    if len(edges) < 10:
        raise fb.BenchError(f"{len(edges)} rising edges between {begin * 1e9:.1f} and"
                            f" {end * 1e9:.1f} ns: too few for a frequency")
    check_steady(edges, "the ring around close")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def close_step(time, wave, vdd, close_time, before=COUNT_S, after=AFTER_CLOSE_S, count=COUNT_S):
    """The ring's frequency change in ppm from the window just before close rises to a window
    that starts `after` past it, and the two frequencies."""
    earlier = frequency_between(time, wave, vdd, close_time - before, close_time)
    later = frequency_between(time, wave, vdd, close_time + after, close_time + after + count)
    return 1e6 * (later / earlier - 1), earlier, later


def start_up(folder, header, netlist, vdd):
    """From en rising with the filter empty and close low to a while after close rises: the
    fixed current's settling in ns and the ring's step at close in ppm."""
    frequency = 5e9
    step = min(1 / (STEPS_PER_CYCLE * frequency), LONGEST_STEP_S)
    stop = CLOSE_S + AFTER_CLOSE_S + COUNT_S + 1e-9
    name = "start_up"
    raw = f"{name}.raw"
    run_from_op(folder, name,
                lambda options: ring_deck(header, netlist, START_BAND, VTUNE_MID, stop, step, raw,
                                          options, start_up=True))
    vectors = fb.read_raw(folder / raw)
    (folder / raw).unlink()
    time = vectors["time"]
    enable = fb.crossings(time, vectors["v(en)"], vdd / 2, "rise")
    close = fb.crossings(time, vectors["v(close)"], vdd / 2, "rise")
    if len(enable) != 1 or len(close) != 1:
        raise fb.BenchError("en and close must each rise once")
    # the fixed current is the drop on its source resistor, so R drops out of the ratio
    drop = vdd - vectors["v(xring.fix_src)"]
    settle, final = settling_time(time, drop, enable[0], close[0] - FINAL_S, close[0])
    step_ppm, earlier, later = close_step(time, vectors["v(p1)"], vdd, close[0])
    print(f"start-up in band {START_BAND} at {VTUNE_MID} V: fixed current within"
          f" {100 * SETTLE_TOLERANCE:g} % after {settle * 1e9:.1f} ns, {final * 1e3:.2f} mV on its"
          f" resistor; ring {earlier / 1e9:.5f} GHz before close, {later / 1e9:.5f} GHz from"
          f" {AFTER_CLOSE_S * 1e9:g} ns after ({step_ppm:+.0f} ppm)", flush=True)
    return settle, step_ppm


def measure(folder, header, netlist, vdd, band, vtune, guess, start_guess):
    """f of one band at one vtune and the time of full swing, re-run longer while it spans
    too few cycles."""
    stop = start_guess + SETTLE_S + CYCLES / guess
    step = min(1 / (STEPS_PER_CYCLE * guess), LONGEST_STEP_S)
    name = f"ring_b{band:02d}_v{round(vtune * 1000):03d}"
    raw = f"{name}.raw"
    cycles = 0
    for attempt in range(ATTEMPTS):
        run_from_op(folder, name,
                    lambda options: ring_deck(header, netlist, band, vtune, stop, step, raw,
                                              options))
        vectors = fb.read_raw(folder / raw)
        (folder / raw).unlink()
        try:
            frequency, cycles, start = settled_frequency(vectors["time"], vectors["v(p1)"], vdd)
        except fb.BenchError as error:
            if attempt == ATTEMPTS - 1 or "not settled" in str(error):
                raise
            stop *= 2
            continue
        if cycles >= LEAST_CYCLES and frequency * step <= 1.1 / STEPS_PER_CYCLE:
            return frequency, start
        step = min(step, 1 / (STEPS_PER_CYCLE * frequency))
        stop = start + SETTLE_S + (CYCLES + 3) / frequency
    raise fb.BenchError(f"band {band} at {vtune} V: {cycles} cycles after start-up, too few")


def main():
    header, netlist = fb.corner_files()
    vdd = fb.corner_params(header.read_text())["vdd"]
    folder = fb.work_folder("vco")

    spans = {VTUNE_HIGH: [0.0] * BANDS, VTUNE_LOW: [0.0] * BANDS}
    start = FIRST_START_S
    guess = FIRST_GUESS_HZ
    for vtune in (VTUNE_HIGH, VTUNE_LOW):
        for band in reversed(range(BANDS)):
            frequency, started = measure(folder, header, netlist, vdd, band, vtune, guess, start)
            spans[vtune][band] = frequency
            start = max(1.5 * started, 0.5e-9)
            guess = frequency
            print(f"band {band:2d} at {vtune:.2f} V: {frequency / 1e9:.4f} GHz,"
                  f" full swing after {started * 1e9:.2f} ns", flush=True)
        guess = 0.85 * spans[VTUNE_HIGH][BANDS - 1]

    low, high = spans[VTUNE_LOW], spans[VTUNE_HIGH]
    pairs = overlaps(low, high)
    band = kvco_band(low, high)
    middle = np.sqrt(low[band] * high[band])
    near = [measure(folder, header, netlist, vdd, band, vtune, middle, start)[0]
            for vtune in (VTUNE_MID - KVCO_STEP, VTUNE_MID + KVCO_STEP)]
    kvco = (near[1] - near[0]) / (2 * KVCO_STEP)
    least = int(np.argmin(pairs))
    print(f"least overlap between bands {least} and {least + 1},"
          f" gain from band {band} at {VTUNE_MID - KVCO_STEP:.2f} and"
          f" {VTUNE_MID + KVCO_STEP:.2f} V: {near[0] / 1e9:.4f} and {near[1] / 1e9:.4f} GHz",
          flush=True)

    settle, step_ppm = start_up(folder, header, netlist, vdd)

    fb.figure("f_low_ghz", low[0] / 1e9)
    fb.figure("f_high_ghz", high[BANDS - 1] / 1e9)
    fb.figure("overlap_min_pct", float(np.min(pairs)))
    fb.figure("kvco_mid_ghz_per_v", kvco / 1e9)
    fb.figure("fixed_settle_ns", settle * 1e9)
    fb.figure("close_step_ppm", abs(step_ppm))
    start_cpu = fb.CPU_SECONDS.get(str(folder / "start_up.sp"), 0.0)
    print(f"ngspice CPU {sum(fb.CPU_SECONDS.values()):.0f} s over {len(fb.CPU_SECONDS)} decks,"
          f" {start_cpu:.0f} s of it in the start-up run", flush=True)


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
