#!/usr/bin/env python3
"""Output duty cycle at 6 GHz over fixed-seed threshold mismatch, untrimmed, and each seed's top
band at 0.5 V."""

import re
import sys
from pathlib import Path

import numpy as np

import flam_bench as fb
import vco

TARGET_HZ = 6e9
HIT = 0.02
SEEDS = range(1, 21)
SIGMA_V = 0.015

FREQUENCY_STEPS = 50
DUTY_STEPS = 200
FREQUENCY_CYCLES = 12
DUTY_CYCLES = 20
# A current pulse of 5 uA for 10 ps into p1 starts the ring from its operating point within
# about 0.2 ns, where a ring left alone takes 0.6 to 2.3 ns. It carries nothing afterwards, and
# every node's mean stays where the operating point put it (the bank's floating plates hold
# theirs for tens of ns).
KICK = "Ikick p1 0 PULSE(0 5u 0 5p 5p 10p 1)\n"
KICKED_START_S = 0.3e-9
SETTLE_TUNING_S = vco.SETTLE_S
# The buffers' AC-coupled bias settles with a time constant of about 2.5 ns, so the duty run
# starts from the last tuning run's end state with each buffer bias at its extrapolated final
# value. A drift of clkout's buffer bias across the window of 0.5 mV goes with about 0.05 % of
# duty; more drift presets the run again from its own end.
PRESET_SETTLE_S = 0.0
BIAS_DRIFT_V = 0.5e-3
DRIFT_CYCLES = 4
DUTY_ATTEMPTS = 3
# cycles beyond the window, so that a ring a little slower than its guess still fills it
SPARE_CYCLES = 2
# A run whose f falls outside its guess by more than this is run again, finer or longer. The
# searches predict f to a few %, the top band's from the seed's own setting to about 5 %.
GUESS_MARGIN = 1.05
TOP_MARGIN = 1.1
# neighbouring bands' f ratio taken for the guesses of the nominal ring's band search
BAND_RATIO = 1.055
TUNING_ATTEMPTS = 8
RUN_ATTEMPTS = 3
TOP_BAND = vco.BANDS - 1

COPIES = ("flam_buf_div", "flam_buf_out", "flam_buf_dummy")
BUF_CELLS = ("flam_bias", "flam_vco", "flam_buf")

BIASES = tuple(f"xbuf_{load}.bias" for load in ("div", "out", "dummy"))
RING_NODES = ("p1", "p2", "p3")
CLKOUT_BIAS = "xbuf_out.bias"
# nodes the ring deck drives itself, never preset
DRIVEN = ("vdd", "en", "close", "vtune", "b0", "b1", "b2", "b3", "b4")
# slow nodes of the bias and the ring's filter, which a preset run must find where they were
HELD = ("iu_cp", "iu_ring", "xring.fix_gate")
HELD_TOLERANCE = 1e-3



def renamed(lines, name):
    """A copy of a subcircuit under another name."""
    first = lines[0].split()
    return [" ".join([first[0], name] + first[2:])] + lines[1:-1] + [f".ends {name}"]


def sample_netlist(netlist, seed):
    """The cells with offsets drawn from this seed (none for seed None), and the offsets.
    Each ring node gets its own copy of the buffer, so the three buffers mismatch apart."""
    blocks = fb.subcircuits(netlist, BUF_CELLS)
    generator = np.random.default_rng(seed)
    cells = [blocks["flam_bias"], blocks["flam_vco"]]
    cells += [renamed(blocks["flam_buf"], copy) for copy in COPIES]
    text = []
    offsets = []
    for lines in cells:
        if seed is not None:
            lines, drawn = fb.with_offsets(lines, lambda: float(generator.normal(0.0, SIGMA_V)))
            offsets += drawn
        text += lines
    return "\n".join(text) + "\n", offsets


def preset_lines(state):
    """.ic lines setting every node the deck does not drive to the state."""
    nodes = [node for node in state if node not in DRIVEN]
    if not nodes:
        raise fb.BenchError("the saved state holds no node the deck leaves free")
    return "".join(f".ic v({node})={state[node]:.9g}\n" for node in nodes)


def with_state(deck, raw, saves, state_file, preset=""):
    """The ring deck with the preset lines, only `saves` kept and written, and its last node
    voltages written to state_file."""
    write = re.search(rf"^write {re.escape(raw)} .*$", deck, re.MULTILINE)
    if write is None or deck.count("\n.control\n") != 1:
        raise fb.BenchError("the ring deck has no single control block writing its raw file")
    deck = deck.replace(write.group(0), f"write {raw} {saves}\nwrnodev {state_file}")
    return deck.replace("\n.control\n", f"\n{preset}.save {saves}\n.control\n")


def check_held(time, vectors, at, expected, where):
    """Raise unless every node of `expected` is within HELD_TOLERANCE of its value at `at`."""
    for node, value in expected.items():
        if f"v({node})" not in vectors:
            raise fb.BenchError(f"{where}: v({node}) was not saved")
        now = float(np.interp(at, time, vectors[f"v({node})"]))
        if value == 0 or abs(now / value - 1) > HELD_TOLERANCE:
            raise fb.BenchError(f"{where}: {node} at {now:.6g} V against {value:.6g} V preset,"
                                " so the preset state did not hold")


def duty_after(time, node, out, vdd, settle):
    """f at the ring node and duty at the output, from `settle` after full swing, and the
    cycles that window holds."""
    time = np.asarray(time, dtype=float)
    start = vco.start_time(time, node, vdd)
    keep = time >= start + settle
    frequency = fb.frequency(time[keep], node[keep], vdd / 2)
    duty = fb.duty_cycle(time[keep], out[keep], vdd / 2)
    edges = fb.crossings(time[keep], node[keep], vdd / 2, "rise")
    vco.check_steady(edges)
    return frequency, duty, len(edges) - 1


def cycle_means(time, wave, edges):
    """Mean of a waveform over each period between successive edges."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise fb.BenchError("cycle means need two or more edges within the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


def settled_level(times, means, at):
    """Final value of a level that decays exponentially, from its cycle means at `times` taken
    in three equal groups, and the decaying part's value at `at`. A level that does not decay
    steadily is taken as settled at its last group's mean."""
    times = np.asarray(times, dtype=float)
    means = np.asarray(means, dtype=float)
    count = len(means) // 3
    if count < 2 or len(times) != len(means):
        raise fb.BenchError(f"{len(means)} cycle means: too few to extrapolate a level")
    groups = means[-3 * count:].reshape(3, count).mean(axis=1)
    centres = times[-3 * count:].reshape(3, count).mean(axis=1)
    earlier, later = groups[1] - groups[0], groups[2] - groups[1]
    if earlier == 0 or not 0 < later / earlier < 1:
        return float(groups[2]), float(groups[2])
    ratio = later / earlier
    final = groups[2] + later * ratio / (1 - ratio)
    decay = (centres[2] - centres[1]) / np.log(1 / ratio)
    return float(final), float(final + (groups[2] - final) * np.exp(-(at - centres[2]) / decay))


class Run:
    """What one ring run gives: f, duty, the drift of clkout's buffer bias over the window,
    the shift of each buffer's bias from the run's end to its extrapolated final value, and
    the bias each buffer would need at the operating point to start there."""

    def __init__(self, frequency, duty, drift, shifts, starts):
        self.frequency = frequency
        self.duty = duty
        self.drift = drift
        self.shifts = shifts
        self.starts = starts


def bias_levels(time, vectors, edges):
    """Drift of clkout's buffer bias over the window of rising ring edges, each buffer bias's
    shift to its final value at the run's end, and the bias at the operating point that would
    put its coupling capacitor at its final charge.

    The run's first point is taken as the operating point."""
    centres = (edges[:-1] + edges[1:]) / 2
    shifts = {}
    starts = {}
    drift = 0.0
    for node, ring_node in zip(BIASES, RING_NODES):
        means = cycle_means(time, vectors[f"v({node})"], edges)
        final, now = settled_level(centres, means, time[-1])
        shifts[node] = final - now
        ring = cycle_means(time, vectors[f"v({ring_node})"], edges)
        span = min(DRIFT_CYCLES, len(means) // 2)
        starts[node] = final + vectors[f"v({ring_node})"][0] - float(np.mean(ring[-span:]))
        if node == CLKOUT_BIAS:
            drift = float(np.mean(means[-span:]) - np.mean(means[:span]))
    return drift, shifts, starts


def settled_state(state, shifts):
    """The state with each buffer bias moved by its shift."""
    moved = dict(state)
    for node, shift in shifts.items():
        if node not in moved:
            raise fb.BenchError(f"the saved state lacks {node}")
        moved[node] += shift
    return moved


def run_ring(folder, header, netlist, vdd, band, vtune, steps, cycles, guess, name, settle,
             preset=None, margin=1.0, biases=None):
    """f at the clkout buffer's ring node and the duty at clkout over `cycles` cycles from
    `settle` after full swing, re-run longer or finer while the run falls short. The run's
    last node voltages go to NAME.ic.

    The ring is kicked from its operating point, with the buffers' biases held there at
    `biases` where given, or starts with every node at the state `preset`, which must be this
    deck's own and whose slow nodes must hold. The step and the stop allow for f up to
    `margin` times either side of the guess."""
    lines = KICK
    if biases is not None:
        lines += "".join(f".ic v({node})={biases[node]:.9g}\n" for node in BIASES)
    started = KICKED_START_S
    saves = " ".join(f"v({node})" for node in ("clkout",) + RING_NODES + BIASES)
    if preset is not None:
        if any(node not in preset for node in HELD):
            raise fb.BenchError(f"{name}: the saved state lacks one of {', '.join(HELD)}")
        lines = preset_lines(preset)
        started = 0.0
        saves += "".join(f" v({node})" for node in HELD)
    step = min(1 / (steps * guess * margin), vco.LONGEST_STEP_S)
    stop = started + settle + (cycles + SPARE_CYCLES) * margin / guess
    raw = f"{name}.raw"
    for attempt in range(RUN_ATTEMPTS):
        vco.run_from_op(folder, name,
                        lambda options: with_state(
                            vco.ring_deck(header, netlist, band, vtune, stop, step, raw,
                                          options, COPIES),
                            raw, saves, f"{name}.ic", lines))
        vectors = fb.read_raw(folder / raw)
        (folder / raw).unlink()
        time, node, out = vectors["time"], vectors["v(p2)"], vectors["v(clkout)"]
        try:
            start = vco.start_time(time, node, vdd)
        except fb.BenchError:
            stop *= 2
            continue
        edges = fb.crossings(time[time >= start], node[time >= start], vdd / 2, "rise")
        if len(edges) < 3:
            stop *= 2
            continue
        vco.check_steady(edges[2:], name)
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        enough = np.sum(edges >= start + settle) > cycles
        if enough and frequency * step <= 1.1 / steps:
            window = edges[edges >= start + settle]
            if preset is not None:
                check_held(time, vectors, window[0], {node: preset[node] for node in HELD},
                           name)
            frequency, duty, _ = duty_after(time, node, out, vdd, settle)
            drift, shifts, starts = bias_levels(time, vectors, window[2:])
            # a preset run's first point is no operating point
            return Run(frequency, duty, drift, shifts, None if preset else starts)
        step = min(step, 1 / (steps * frequency), vco.LONGEST_STEP_S)
        stop = start + settle + (cycles + 3) / frequency
    raise fb.BenchError(f"{name}: no full-swing run of {cycles} cycles in {RUN_ATTEMPTS} tries")


def measure_duty(folder, header, netlist, vdd, band, vtune, guess, name, state, shifts):
    """Duty at clkout from a tuning run's end state with every buffer bias preset at its
    extrapolated final value, preset again from the duty run's own end while clkout's buffer
    bias still drifts by more than BIAS_DRIFT_V across the window."""
    for attempt in range(DUTY_ATTEMPTS):
        run = run_ring(folder, header, netlist, vdd, band, vtune, DUTY_STEPS, DUTY_CYCLES,
                       guess, name, PRESET_SETTLE_S, preset=settled_state(state, shifts))
        if abs(run.drift) <= BIAS_DRIFT_V:
            return run
        print(f"{name}: clkout's buffer bias drifts by {run.drift * 1e3:.3f} mV across the"
              " window, so the run is preset again", flush=True)
        state, shifts = fb.read_state(folder / f"{name}.ic"), run.shifts
    raise fb.BenchError(f"{name}: clkout's buffer bias still drifts by {run.drift * 1e3:.2f} mV"
                        f" across the window after {DUTY_ATTEMPTS} presets")


def next_setting(band, vtune, frequency, gain, step):
    """Band and vtune expected to bring the ring to the target: vtune within this band first,
    else a move of bands, which may fall beyond the bank.

    gain is d ln f / d vtune (per volt), step the ratio of neighbouring bands' f."""
    ratio = np.log(TARGET_HZ / frequency)
    wanted = vtune + ratio / gain
    if vco.VTUNE_LOW <= wanted <= vco.VTUNE_HIGH:
        return band, float(wanted)
    moves = round((ratio - (vco.VTUNE_MID - vtune) * gain) / np.log(step))
    return band + (moves or (1 if ratio > 0 else -1)), vco.VTUNE_MID


def tune(folder, header, netlist, vdd, band, gain, step, name, biases):
    """Band and vtune that run the ring within HIT of the target, as the loop would find
    them. Past either end of the bank, the end of the range and whether the target was hit.
    Also the last run's name, whose end state is that setting's, the run itself, and f at every
    setting tried. Each run holds the buffers' biases at the operating point where the run
    before would have them settle, the first at `biases`."""
    vtune = vco.VTUNE_MID
    guess = TARGET_HZ
    history = []
    tried = {}
    for attempt in range(TUNING_ATTEMPTS):
        run = f"{name}_tune{attempt}"
        result = run_ring(folder, header, netlist, vdd, band, vtune, FREQUENCY_STEPS,
                          FREQUENCY_CYCLES, guess, run, SETTLE_TUNING_S, margin=GUESS_MARGIN,
                          biases=biases)
        frequency = result.frequency
        biases = result.starts
        tried[(band, vtune)] = frequency
        if abs(frequency / TARGET_HZ - 1) <= HIT:
            return band, vtune, frequency, True, run, result, tried
        slope = gain
        same = [(v, f) for b, v, f in history if b == band and v != vtune]
        if same:
            slope = np.log(frequency / same[-1][1]) / (vtune - same[-1][0])
            slope = slope if slope > 0 else gain
        history.append((band, vtune, frequency))
        next_band, next_vtune = next_setting(band, vtune, frequency, slope, step)
        if not 0 <= next_band < vco.BANDS:
            next_band = vco.BANDS - 1 if next_band >= vco.BANDS else 0
            next_vtune = vco.VTUNE_HIGH if frequency < TARGET_HZ else vco.VTUNE_LOW
            if (band, vtune) == (next_band, next_vtune):
                return band, vtune, frequency, False, run, result, tried
        guess = (frequency * step ** (next_band - band)
                 * np.exp(slope * (next_vtune - vtune)))
        band, vtune = next_band, next_vtune
    raise fb.BenchError(f"{name}: no band and vtune within {HIT:.0%} of 6 GHz in"
                        f" {TUNING_ATTEMPTS} tries")


def calibrate(folder, header, netlist, vdd):
    """The nominal ring's band nearest the target at mid vtune, its gain d ln f / d vtune and
    the ratio of neighbouring bands, found by a binary search as the band search does. Also
    the buffers' biases at the operating point from which they would start settled, as the
    last run found them."""
    table = {}
    biases = [None]

    def frequency_at(band, vtune=vco.VTUNE_MID):
        if (band, vtune) not in table:
            name = f"nominal_b{band:02d}_v{round(vtune * 1000):03d}"
            guess = TARGET_HZ
            if table:
                near_band, near_vtune = min(table, key=lambda key: abs(key[0] - band))
                guess = table[(near_band, near_vtune)] * BAND_RATIO ** (band - near_band)
            run = run_ring(folder, header, netlist, vdd, band, vtune, FREQUENCY_STEPS,
                           FREQUENCY_CYCLES, guess, name, SETTLE_TUNING_S, margin=GUESS_MARGIN,
                           biases=biases[0])
            table[(band, vtune)] = run.frequency
            biases[0] = run.starts
        return table[(band, vtune)]

    low, high = 0, vco.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency_at(middle) < TARGET_HZ:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(np.log(frequency_at(b) / TARGET_HZ)))
    step = frequency_at(high) / frequency_at(low)
    gain = np.log(frequency_at(band, vco.VTUNE_MID + 0.05) / frequency_at(band)) / 0.05
    if not (gain > 0 and step > 1):
        raise fb.BenchError(f"nominal ring: gain {gain:.3g} /V, band step {step:.4g}")
    return band, gain, step, biases[0]


def main():
    header, netlist_path = fb.corner_files()
    vdd = fb.corner_params(header.read_text())["vdd"]
    netlist = netlist_path.read_text()
    folder = fb.work_folder("buf")

    nominal, _ = sample_netlist(netlist, None)
    (folder / "netlist_nominal.sp").write_text(nominal)
    band, gain, step, biases = calibrate(folder, header, folder / "netlist_nominal.sp", vdd)
    print(f"nominal ring: band {band} nearest 6 GHz at {vco.VTUNE_MID} V,"
          f" gain {gain:.3f} /V, band step {100 * (step - 1):.2f} %", flush=True)

    duties = []
    tops = []
    drawn = []
    missed = 0
    unsettled = 0
    for seed in SEEDS:
        text, offsets = sample_netlist(netlist, seed)
        drawn += offsets
        path = folder / f"netlist_seed{seed:02d}.sp"
        path.write_text(text)
        name = f"seed{seed:02d}"
        # A sample whose f wanders (its bias oscillates) has no duty at 6 GHz to judge: it is
        # left out of the count, which fails the samples row, and the run goes on.
        try:
            band_seed, vtune, frequency, hit, last, result, tried = tune(
                folder, header, path, vdd, band, gain, step, name, biases)
            run = measure_duty(folder, header, path, vdd, band_seed, vtune, frequency,
                               f"{name}_duty", fb.read_state(folder / f"{last}.ic"), result.shifts)
        except fb.BenchError as error:
            if "not settled" not in str(error):
                raise
            unsettled += 1
            print(f"seed {seed:2d}: {error}, not counted", flush=True)
            continue
        frequency, duty = run.frequency, run.duty
        if hit:
            duties.append(100 * duty)
        else:
            missed += 1
        note = "" if hit else ", 6 GHz out of reach so not counted"
        print(f"seed {seed:2d}: band {band_seed}, vtune {vtune:.3f} V,"
              f" {frequency / 1e9:.3f} GHz, duty {100 * duty:.2f} %{note}", flush=True)

        # top band at the top of vtune, unless the search has measured it already
        top = tried.get((TOP_BAND, vco.VTUNE_HIGH))
        try:
            if top is None:
                guess = (frequency * step ** (TOP_BAND - band_seed)
                         * np.exp(gain * (vco.VTUNE_HIGH - vtune)))
                top = run_ring(folder, header, path, vdd, TOP_BAND, vco.VTUNE_HIGH,
                               FREQUENCY_STEPS, FREQUENCY_CYCLES, guess, f"{name}_top",
                               SETTLE_TUNING_S, margin=TOP_MARGIN,
                               biases=result.starts).frequency
        except fb.BenchError as error:
            if "not settled" not in str(error):
                raise
            print(f"seed {seed:2d}: band {TOP_BAND} at {vco.VTUNE_HIGH} V: {error}", flush=True)
            continue
        tops.append(top)
        print(f"seed {seed:2d}: band {TOP_BAND} at {vco.VTUNE_HIGH} V, {top / 1e9:.3f} GHz",
              flush=True)
    if not duties:
        raise fb.BenchError("no sample was measured at 6 GHz")

    # samples counts only those measured at 6 GHz, so any other fails its row
    fb.figure("duty_min_pct", min(duties))
    fb.figure("duty_max_pct", max(duties))
    fb.figure("samples", len(duties))
    fb.figure("vt_sigma_mv", 1000 * float(np.std(drawn, ddof=1)))
    fb.figure("off_target_samples", missed)
    fb.figure("unsettled_samples", unsettled)
    # the lowest top band stands for every seed or for none
    if len(tops) == len(SEEDS):
        fb.figure("f_top_min_ghz", min(tops) / 1e9)
    else:
        print(f"f_top_min_ghz not given: {len(SEEDS) - len(tops)} seeds have no settled"
              f" band {TOP_BAND}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"buf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
