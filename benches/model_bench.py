#!/usr/bin/env python3
"""Flam's model bench: this corner's ring, pump, detector and filter, then the loop model."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the model package sits at the root, beside benches/
sys.path.insert(0, str(ROOT))

import flam_bench as fb  # noqa: E402
import loop as loop_bench  # noqa: E402
import device_noise  # noqa: E402
import div  # noqa: E402
import lock_transient  # noqa: E402
import pump as pump_bench  # noqa: E402
import vco  # noqa: E402
from model import channels, noise, spurs  # noqa: E402
from model.params import F_REF, Filter, Loop, ModelError, Pump  # noqa: E402

# Worst offset seed of the pump, from the pump_mc bench at tt on transistors (20 seeds of
# 15 mV on the bias, detector and pump, signoff sim on the blocks of commit 3e2d6d5):
# mismatch_worst_pct 19.33 and icp_spread_pct 31.51. That bench takes about 35 CPU minutes,
# so the model takes its figures as constants, at every corner.
SEED_MISMATCH = 0.1933
SEED_ICP_SPREAD = 0.3151

# The divider's clock-to-output delay at tt (div bench on transistors, 32 ps) adds to the
# sampling delay.
DIVIDER_DELAY_S = 32e-12
# The pump's leakage taken at its row's limit, 10 nA.
LEAKAGE_A = 10e-9

# small, large and prime moduli, and channels near an integer
SPUR_CHANNELS = ((20, 1, 3), (16, 1000, 1001), (23, 999, 1000), (20, 4, 13), (17, 1, 7),
                 (18, 1, 2 ** 20), (21, 262144, 524309), (19, 1, 64))
START_S = 2e-9


class Rings:
    """f(band, vtune) of this corner's ring, each point measured once."""

    def __init__(self, folder, header, cells, vdd):
        self.folder, self.header, self.cells, self.vdd = folder, header, cells, vdd
        self.points = {}

    def f(self, band, vtune):
        key = (band, round(vtune, 4))
        if key not in self.points:
            near = [value for (other, _), value in self.points.items() if other == band]
            guess = near[0] if near else 5e9
            self.points[key], _ = vco.measure(self.folder, self.header, self.cells, self.vdd,
                                              band, vtune, guess, START_S)
        return self.points[key]

    def search(self, vmid, target):
        return channels.search_band(lambda band: self.f(band, vmid), target)


def measure_bands(rings, levels):
    """Every band the channels from 4.0 to 6.0 GHz can choose, at vlo, vmid and vhi."""
    vlo, vmid, vhi = levels
    first = rings.search(vmid, channels.F_LOW_HZ)
    last = rings.search(vmid, channels.F_HIGH_HZ)
    at_mid = {band: rings.f(band, vmid) for band in range(first, last + 1)}
    used = {min(at_mid, key=lambda band: abs(at_mid[band] - target)) for target in channels.channel_grid()}
    volts = (vlo, vmid, vhi)
    bands = []
    for band in sorted(used):
        bands.append(channels.Band(band, volts, tuple(rings.f(band, v) for v in volts)))
        print(f"band {band}: " + " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in
                                          zip(volts, bands[-1].hertz)), flush=True)
    return bands


def measure_pumps(folder, header, cells_file, vdd):
    """Up and down currents of every trim, and the detector's pulse and net charge in lock."""
    cells = pump_bench.cells_in(Path(cells_file).read_text())
    curves = [(tuple(pump_bench.GRID_V), tuple(up), tuple(dn))
              for up, dn in pump_bench.trim_line(folder, header, cells_file, cells, vdd)]
    up_widths, dn_widths, charges = pump_bench.pulses(folder, header, cells_file, cells, vdd)
    return curves, float(np.mean(dn_widths)), float(np.mean(charges))


def filter_values(netlist_text, params):
    blocks = loop_bench.subckt_blocks(netlist_text)
    if "flam_lf" not in blocks:
        raise fb.BenchError("the netlist has no flam_lf")
    resistors = loop_bench.element_values(blocks["flam_lf"], "R", params["rscale"])
    caps = loop_bench.element_values(blocks["flam_lf"], "C", params["cscale"])
    try:
        return Filter(r1=resistors["R1"][2], c1=caps["C1"][2], c2=caps["C2"][2],
                      r3=resistors["R3"][2], c3=caps["C3"][2])
    except KeyError as error:
        raise fb.BenchError(f"flam_lf has no {error.args[0]}") from error


def header_temperature(text):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise fb.BenchError("the corner header has no .temp line")
    return float(match.group(1))


def with_sinks(curves, sink, reset_pulse):
    """Every trim's pump with the offset sink measured at trims 0 and 7. The sink is made of
    the up array's own units and trim bits, so its charge goes linearly with the trim as the
    currents do. A sink that takes no charge in lock is left out, as the pump has it."""
    width = float(np.mean([sink[trim][1] for trim in (0, 7)]))
    pumps = []
    for trim, (grid, up, dn) in enumerate(curves):
        share = trim / 7
        charge = (1 - share) * sink[0][0] + share * sink[7][0]
        pumps.append(Pump(grid, up, dn, reset_pulse=reset_pulse, leakage=LEAKAGE_A,
                          sink_current=charge / width if charge > 0 else 0.0,
                          sink_width=width if charge > 0 else 0.0))
    return pumps


def print_floor(run, title):
    """Print a run's floor at a few offsets and return its highest single-sideband density."""
    offsets = np.array([1e5, 1e6, 4e6, 1e7, 4e7])
    density = 10 * np.log10(spurs.floor_psd(run.spectrum, offsets) / 2)
    dense = np.logspace(np.log10(spurs.F_LOW), np.log10(F_REF / 2), 400)
    peak = float(np.max(10 * np.log10(spurs.floor_psd(run.spectrum, dense) / 2)))
    print(f"{title} {run.name()}: " + ", ".join(f"{value:.1f} dBc/Hz at {offset / 1e6:g} MHz"
                                                 for offset, value in zip(offsets, density))
          + f", highest {peak:.1f} dBc/Hz; {np.sqrt(run.floor_variance()) * 1e3:.2f} mrad rms from 10 kHz "
          f"to 125 MHz", flush=True)
    return peak


def report_spurs(runs):
    """Print the worst channel's lines and floor and what lies below each record's reach, and
    return the spur figures."""
    worst_run, worst = spurs.worst_line(runs)
    reference = max(runs, key=lambda run: run.reference)
    floor_run = spurs.worst_floor(runs)
    shown = worst_run or floor_run
    print(f"spurs: {len(runs)} runs of {len(SPUR_CHANNELS)} channels at the worst seed's up/dn mismatch "
          f"either way, with the offset sink measured on this corner's pump; a line holds within {spurs.HOLD_DB} dB from half "
          f"the record to the whole and clears the floor by {spurs.CLEARANCE_DB:.0f} dB", flush=True)
    lines = sorted(shown.spectrum.lines, key=lambda line: -line.level)
    print(f"worst channel {shown.name()}, {shown.spectrum.cycles} cycles: "
          + (", ".join(f"{line.level:.1f} dBc at {line.frequency / 1e6:.4f} MHz" for line in lines[:8])
             if lines else "no line"), flush=True)
    peak = print_floor(shown, "floor of")
    if floor_run is not shown:
        peak = max(peak, print_floor(floor_run, "most phase variance in the floor,"))
    for run in runs:
        below = spurs.unresolved(run)
        if below and run.mismatch > 0:
            print(f"{run.channel[0]} + {run.channel[1]}/{run.channel[2]}: harmonics "
                  + ", ".join(f"{harmonic} at {offset / 1e3:.2f} kHz" for harmonic, offset in below)
                  + f" of the fractional offset lie below the record's reach of {run.spectrum.reach / 1e3:.1f} kHz",
                  flush=True)
    print(f"reference line {reference.reference:.1f} dBc at {reference.name()}; with the scaled modulus "
          f"the modulator's own lines sit f_ref/M' apart, finer than the records' bins, and are read as floor",
          flush=True)
    figures = {"ref_spur_dbc": reference.reference,
               "spur_lines": sum(len(run.spectrum.lines) for run in runs),
               "spur_floor_dbchz": peak}
    if worst is not None:
        figures["frac_spur_dbc"] = worst.level
    figures["spur_dbc"] = max(reference.reference, worst.level if worst is not None else -np.inf)
    return figures


def main():
    header, netlist = fb.corner_files()
    params = fb.corner_params(header.read_text())
    vdd = params["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    netlist_text = netlist.read_text()
    folder = fb.work_folder("model").resolve()
    header = header.resolve()
    cells = folder / "cells.spice"
    cells.write_text(loop_bench.compose_cells(netlist_text, []))

    # blocks at this corner
    levels = (2 / 7 * vdd, vdd / 2, 5 / 7 * vdd)
    rings = Rings(folder, header, cells, vdd)
    bands = measure_bands(rings, levels)
    curves, reset_pulse, lock_charge = measure_pumps(folder, header, cells, vdd)
    # every trim's pump with its offset sink, so lock, spurs and the pump's noise see t_off
    sink = pump_bench.measure_sink(folder, header, cells, vdd, levels[1], (0, 7), require_charge=False)
    pumps = with_sinks(curves, sink, reset_pulse)
    print("offset sink at vmid: " + ", ".join(
        f"trim {trim} {sink[trim][0] * 1e15:.2f} fC in {sink[trim][1] * 1e12:.0f} ps, t_off "
        f"{pumps[trim].offset_time(levels[1]) * 1e9:.3f} ns" for trim in (0, 7)), flush=True)
    lf = filter_values(netlist_text, params)
    print(f"model at {corner}: {len(rings.points)} ring runs, bands {bands[0].number} to "
          f"{bands[-1].number}; PFD reset pulse {reset_pulse * 1e12:.1f} ps; net charge of a cycle "
          f"with both edges together {lock_charge * 1e15:.2f} fC; filter R1 {lf.r1:.4g} C1 {lf.c1:.4g} "
          f"C2 {lf.c2:.4g} R3 {lf.r3:.4g} C3 {lf.c3:.4g}", flush=True)

    # linear loop over every channel, after trim
    nominal = channels.sweep(bands, levels[1], pumps, lf, 0.0, DIVIDER_DELAY_S)
    low, high, margin, _ = channels.sweep(bands, levels[1], pumps, lf, SEED_ICP_SPREAD, DIVIDER_DELAY_S)
    for name, row in (("least bandwidth", low), ("greatest bandwidth", high), ("least margin", margin)):
        print(f"{name}: {row['target'] / 1e9:.3f} GHz, band {row['band']}, trim {row['trim']}, "
              f"vtune {row['vtune']:.3f} V, Kvco {row['kvco'] / 1e9:.3f} GHz/V, Icp {row['icp'] * 1e6:.2f} uA: "
              f"{row['bandwidth'] / 1e6:.3f} MHz, {row['margin']:.1f} deg", flush=True)
    fb.figure("bw_min_mhz", low["bandwidth"] / 1e6)
    fb.figure("bw_max_mhz", high["bandwidth"] / 1e6)
    fb.figure("pm_min_deg", margin["margin"])
    fb.figure("bw_nominal_min_mhz", nominal[0]["bandwidth"] / 1e6)
    fb.figure("bw_nominal_max_mhz", nominal[1]["bandwidth"] / 1e6)
    fb.figure("pm_nominal_min_deg", nominal[2]["margin"])

    # lock from enable with the RTL, and the top band pair's step
    at_mid = {band: f for (band, vtune), f in rings.points.items() if abs(vtune - levels[1]) < 1e-4}
    lock_transient.model_rows(folder, bands, at_mid, pumps, lf, vdd, DIVIDER_DELAY_S, SEED_ICP_SPREAD,
                              fb.figure)

    # spurs at the worst seed's mismatch, either way round, with the offset sink
    spur_start = resource.getrusage(resource.RUSAGE_SELF)
    runs = []
    for channel in SPUR_CHANNELS:
        target = (channel[0] + channel[1] / channel[2]) * F_REF
        for band, trim, v_lock, loop in channels.channel_loops(target, bands, levels[1], pumps, lf, 0.0,
                                                               DIVIDER_DELAY_S, (0,), (0,)):
            for sign in (1, -1):
                pump = loop.pump.with_mismatch(sign * SEED_MISMATCH)
                seeded = Loop(loop.ratio, loop.ring, pump, lf, DIVIDER_DELAY_S)
                spectrum, errors = spurs.fractional_spur(seeded, channel)
                runs.append(spurs.ChannelRun(channel, sign * SEED_MISMATCH, spectrum,
                                             spurs.reference_spur(seeded, errors)))
    for name, value in report_spurs(runs).items():
        fb.figure(name, value)
    spur_end = resource.getrusage(resource.RUSAGE_SELF)
    print(f"spur runs: {spur_end.ru_utime + spur_end.ru_stime - spur_start.ru_utime - spur_start.ru_stime:.0f} "
          f"CPU seconds", flush=True)
    # The floor of the spur run with the most phase variance holds the modulator's shaped noise
    # and what the pump's mismatch folds into it; it stands for the modulator at every channel
    # wherever it lies above the plain quantization noise.
    spur_floor = spurs.worst_floor(runs)

    # random jitter, an estimate from sensitivities and device noise
    ring_case = nominal[0]
    noise_cpu = sum(fb.CPU_SECONDS.values())
    noise_f, ring_sources, kick_summary = device_noise.ring_sources(
        folder, header, cells, netlist_text, vdd, ring_case["band"], ring_case["vtune"], ring_case["target"])
    pump_noise = device_noise.pump_densities(folder, header, cells, netlist_text,
                                             pump_bench.cells_in(cells.read_text()), ring_case["vtune"])
    noise_cpu = sum(fb.CPU_SECONDS.values()) - noise_cpu
    print(f"ring kicks at band {ring_case['band']}, vtune {ring_case['vtune']:.3f} V "
          f"({ring_case['target'] / 1e9:.3f} GHz, the least nominal bandwidth's channel, whose ring "
          "time-error density every channel takes): " + ", ".join(kick_summary)
          + f"; kick and .noise runs {noise_cpu:.0f} CPU s", flush=True)
    frequencies = noise.frequencies()
    folded = spurs.floor_psd(spur_floor.spectrum, frequencies)
    temperature = 273.15 + header_temperature(header.read_text())
    ring_density = {name: noise.on_grid(frequencies, noise_f, value) for name, value in ring_sources.items()}
    pump_density = {trim: noise.on_grid(frequencies, *pump_noise[trim]) for trim in pump_noise}
    cases = []
    for target in channels.channel_grid():
        for band, trim, v_lock, loop in channels.channel_loops(target, bands, levels[1], pumps, lf, 0.0,
                                                               DIVIDER_DELAY_S, (0,), (0,)):
            on_time = loop.pump.offset_time(v_lock) + loop.pump.reset_pulse
            share = trim / 7
            density = (1 - share) * pump_density[0] + share * pump_density[7]
            sources = {"ring": noise.oscillator(loop, frequencies, ring_density["ring"]),
                       "bias": noise.oscillator(loop, frequencies, ring_density["bias"]),
                       "pump": noise.pump(loop, frequencies, noise.switched(density, on_time * loop.f_ref)),
                       "filter": noise.resistors(loop, frequencies, temperature),
                       "modulator": np.maximum(noise.modulator(loop, frequencies), folded)}
            total = sum(sources.values())
            cases.append((noise.jitter(frequencies, total, target), target, sources, on_time))
    jitter, target, sources, on_time = noise.worst(cases)
    table = np.column_stack([frequencies] + list(sources.values()))
    np.savetxt(folder / "phase_noise.txt", table, header=f"{corner} {target:.6e} Hz: frequency, "
               + ", ".join(sources), fmt="%.6e")
    print(f"jitter, an estimate from sensitivities and device noise through the linear loop, 10 kHz to "
          f"125 MHz, worst channel {target / 1e9:.3f} GHz: " + ", ".join(
              f"{name} {noise.jitter(frequencies, value, target) * 1e12:.2f} ps" for name, value in sources.items())
          + f"; pump noise on {on_time * 1e12:.0f} ps a cycle; the modulator term includes the floor of "
          f"{spur_floor.name()} folded by the worst seed's mismatch; not in: the PFD, divider and buffers; "
          "the reference is taken as ideal", flush=True)
    fb.figure("jitter_ps", jitter * 1e12)
    for name, value in sources.items():
        fb.figure(f"jitter_{name}_ps", noise.jitter(frequencies, value, target) * 1e12)

    # divider's reach over the fastest band, on transistors
    fb.figure("div_headroom_pct", div.headroom(folder, header, netlist_text, vdd))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    fb.figure("cpu_s", usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
