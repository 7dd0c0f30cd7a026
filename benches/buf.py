#!/usr/bin/env python3
"""Output duty cycle at 6 GHz over fixed-seed threshold mismatch, untrimmed."""

import sys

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
START_S = 2e-9
SETTLE_TUNING_S = vco.SETTLE_S
# the buffers' bias settles to 0.1 % of duty within about 2 ns of full swing
SETTLE_DUTY_S = 2e-9
TUNING_ATTEMPTS = 8
RUN_ATTEMPTS = 3

COPIES = ("flam_buf_div", "flam_buf_out", "flam_buf_dummy")
BUF_CELLS = ("flam_bias", "flam_vco", "flam_buf")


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


def run_ring(folder, header, netlist, vdd, band, vtune, steps, cycles, guess, name, settle):
    """f at the clkout buffer's ring node and the duty at clkout over `cycles` cycles from
    `settle` after full swing, re-run longer or finer while the run falls short."""
    step = min(1 / (steps * guess), vco.LONGEST_STEP_S)
    stop = START_S + settle + cycles / guess
    raw = f"{name}.raw"
    for attempt in range(RUN_ATTEMPTS):
        vco.run_from_op(folder, name,
                        lambda options: vco.ring_deck(header, netlist, band, vtune, stop, step,
                                                      raw, options, COPIES))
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
            frequency, duty, _ = duty_after(time, node, out, vdd, settle)
            return frequency, duty
        step = min(step, 1 / (steps * frequency), vco.LONGEST_STEP_S)
        stop = start + settle + (cycles + 3) / frequency
    raise fb.BenchError(f"{name}: no full-swing run of {cycles} cycles in {RUN_ATTEMPTS} tries")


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


def tune(folder, header, netlist, vdd, band, gain, step, name):
    """Band and vtune that run the ring within HIT of the target, as the loop would find
    them. Past either end of the bank, the end of the range and whether the target was hit."""
    vtune = vco.VTUNE_MID
    guess = TARGET_HZ
    history = []
    for attempt in range(TUNING_ATTEMPTS):
        frequency, _ = run_ring(folder, header, netlist, vdd, band, vtune, FREQUENCY_STEPS,
                                FREQUENCY_CYCLES, guess, f"{name}_tune{attempt}",
                                SETTLE_TUNING_S)
        if abs(frequency / TARGET_HZ - 1) <= HIT:
            return band, vtune, frequency, True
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
                return band, vtune, frequency, False
        band, vtune = next_band, next_vtune
        guess = frequency
    raise fb.BenchError(f"{name}: no band and vtune within {HIT:.0%} of 6 GHz in"
                        f" {TUNING_ATTEMPTS} tries")


def calibrate(folder, header, netlist, vdd):
    """The nominal ring's band nearest the target at mid vtune, its gain d ln f / d vtune and
    the ratio of neighbouring bands, found by a binary search as the band search does."""
    table = {}

    def frequency_at(band, vtune=vco.VTUNE_MID):
        if (band, vtune) not in table:
            table[(band, vtune)], _ = run_ring(
                folder, header, netlist, vdd, band, vtune, FREQUENCY_STEPS, FREQUENCY_CYCLES,
                TARGET_HZ, f"nominal_b{band:02d}_v{round(vtune * 1000):03d}", SETTLE_TUNING_S)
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
    return band, gain, step


def main():
    header, netlist_path = fb.corner_files()
    vdd = fb.corner_params(header.read_text())["vdd"]
    netlist = netlist_path.read_text()
    folder = fb.work_folder("buf")

    nominal, _ = sample_netlist(netlist, None)
    (folder / "netlist_nominal.sp").write_text(nominal)
    band, gain, step = calibrate(folder, header, folder / "netlist_nominal.sp", vdd)
    print(f"nominal ring: band {band} nearest 6 GHz at {vco.VTUNE_MID} V,"
          f" gain {gain:.3f} /V, band step {100 * (step - 1):.2f} %", flush=True)

    duties = []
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
            band_seed, vtune, frequency, hit = tune(folder, header, path, vdd, band, gain, step,
                                                    name)
            frequency, duty = run_ring(folder, header, path, vdd, band_seed, vtune, DUTY_STEPS,
                                       DUTY_CYCLES, frequency, f"{name}_duty", SETTLE_DUTY_S)
        except fb.BenchError as error:
            if "not settled" not in str(error):
                raise
            unsettled += 1
            print(f"seed {seed:2d}: {error}, not counted", flush=True)
            continue
        if hit:
            duties.append(100 * duty)
        else:
            missed += 1
        note = "" if hit else ", 6 GHz out of reach so not counted"
        print(f"seed {seed:2d}: band {band_seed}, vtune {vtune:.3f} V,"
              f" {frequency / 1e9:.3f} GHz, duty {100 * duty:.2f} %{note}", flush=True)
    if not duties:
        raise fb.BenchError("no sample was measured at 6 GHz")

    # samples counts only those measured at 6 GHz, so any other fails its row
    fb.figure("duty_min_pct", min(duties))
    fb.figure("duty_max_pct", max(duties))
    fb.figure("samples", len(duties))
    fb.figure("vt_sigma_mv", 1000 * float(np.std(drawn, ddof=1)))
    fb.figure("off_target_samples", missed)
    fb.figure("unsettled_samples", unsettled)


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"buf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
