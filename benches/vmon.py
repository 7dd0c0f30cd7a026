#!/usr/bin/env python3
"""Window comparators: trip levels, hysteresis and chatter over fixed-seed threshold offsets."""

import resource
import sys

import numpy as np

import flam_bench as fb

SEEDS = range(1, 21)
SIGMA_V = 0.015

# vtune sweep, in fractions of VDD: slow through each comparator's window, fast between them
START = 0.2
TOP = 0.8
LOW_WINDOW = (0.26, 0.34)
HIGH_WINDOW = (0.66, 0.74)
SLOW_V_PER_S = 0.2e6
FAST_V_PER_S = 2e6
# ripple of the pump's pulses on vtune, driven from vctrl through flam_lf's R3 onto its C3
RIPPLE_V = 3e-3
RIPPLE_HZ = 250e6
R3_OHM = 8.8e3
C3_F = 0.3e-12

# en is low for the first OFF_S with vtune at TOP, where high would be asserted; then vtune
# drops to START, en rises and the block has SETTLE_S before the sweep. After the sweep en
# falls again with vtune at START, where low is asserted.
OFF_S = 20e-9
ENABLE_S = 40e-9
SETTLE_S = 100e-9
DISABLE_HOLD_S = 30e-9
EDGE_S = 1e-9

# The OSDI devices stall the step at some switching instants on one step sequence and not on
# a neighbouring one, so a stalled run is repeated at a finer step.
STEPS = ("0.2n", "0.15n", "0.12n")
TROUBLE = ("timestep too small",)

def sample_netlist(netlist, seed):
    """The comparators with offsets from this seed (none for None), and the offsets."""
    vmon = fb.subcircuits(netlist, ("flam_vmon",))["flam_vmon"]
    offsets = []
    if seed is not None:
        generator = np.random.default_rng(seed)
        vmon, offsets = fb.with_offsets(vmon, lambda: float(generator.normal(0.0, SIGMA_V)))
    return "\n".join(vmon) + "\n", offsets


def sweep_points(vdd):
    """(time, fraction of VDD) corners of the vtune ramp, the sweep's start, turn and end."""
    points = [(0.0, TOP), (OFF_S, TOP), (OFF_S + 10e-9, START)]
    time = ENABLE_S + SETTLE_S
    points.append((time, START))
    start = time
    path = [LOW_WINDOW[0], LOW_WINDOW[1], HIGH_WINDOW[0], HIGH_WINDOW[1], TOP]
    slow = {(LOW_WINDOW[0], LOW_WINDOW[1]), (HIGH_WINDOW[0], HIGH_WINDOW[1])}
    level = START
    for target in path + path[-2::-1] + [START]:
        rate = SLOW_V_PER_S if (min(level, target), max(level, target)) in slow else FAST_V_PER_S
        time += abs(target - level) * vdd / rate
        points.append((time, target))
        if target == TOP:
            turn = time
        level = target
    return points, start, turn, time


def ripple_source(rscale, cscale):
    """Ripple at vctrl that leaves RIPPLE_V on vtune behind R3 and C3."""
    pole = 2 * np.pi * RIPPLE_HZ * R3_OHM * rscale * C3_F * cscale
    return RIPPLE_V * float(np.hypot(1.0, pole))


def junctions(fins):
    """Junction areas and perimeters of a device of this many fins, as the blocks give them."""
    if not isinstance(fins, int) or fins < 1:
        raise fb.BenchError(f"a device needs a whole number of fins, not {fins!r}")
    area = fins * 27e-9 * 37e-9
    perimeter = fins * 27e-9 + 2 * 37e-9
    return f"adej={area:.4g} asej={area:.4g} pdej={perimeter:.4g} psej={perimeter:.4g}"


def deck(header, cells, params, step, raw):
    vdd = params["vdd"]
    points, start, turn, stop = sweep_points(vdd)
    ramp = " ".join(f"{t:.6e} {{{f}*vdd}}" for t, f in points)
    end = stop + DISABLE_HOLD_S
    return f"""Flam window comparators, vtune swept up and down
.include {header}
.include {cells}

* supply and enable from zero, enable through a gate's resistance
Vdd vdd 0 PWL(0 0 2n {{vdd}})
Ven en_source 0 PWL(0 0 {ENABLE_S:.4e} 0 {ENABLE_S + EDGE_S:.4e} {{vdd}} {stop:.6e} {{vdd}} {stop + EDGE_S:.6e} 0)
Ren en_source en 1k
Vmon_supply vdd vmon_vdd 0

* vwl and vwh from a copy of flam_bias's string, which alone sets them; the bias's transistors
* would double the run
Rtop vdd vhi {{20k*rscale}}
Rhigh vhi vwh {{1k*rscale}}
Rupper vwh vmid {{14k*rscale}}
Rlower vmid vwl {{14k*rscale}}
Rlow vwl vlo {{1k*rscale}}
Rbottom vlo 0 {{20k*rscale}}

* vtune: the ramp with the pump's ripple on vctrl, through the filter's R3 and C3
Vramp ramp 0 PWL({ramp})
Vripple vctrl ramp SIN(0 {ripple_source(params["rscale"], params["cscale"]):.5g} {RIPPLE_HZ:.4e})
R3 vctrl vtune {{{R3_OHM:g}*rscale}}
C3 vtune 0 {{{C3_F:g}*cscale}}

Xvmon vmon_vdd 0 en vtune vwl vwh low high flam_vmon

* each output drives a logic input, whose own output carries a gate's fan-out
Nlow_p low_load low vdd vdd pmos_rvt nfin=2 {junctions(2)}
Nlow_n low_load low 0 0 nmos_rvt nfin=2 {junctions(2)}
Nhigh_p high_load high vdd vdd pmos_rvt nfin=2 {junctions(2)}
Nhigh_n high_load high 0 0 nmos_rvt nfin=2 {junctions(2)}
Clow_load low_load 0 {{10f*cscale}}
Chigh_load high_load 0 {{10f*cscale}}

{"".join(f"Cw_{net} {net} 0 {{cwire}}{chr(10)}" for net in
         ("en", "vlo", "vmid", "vhi", "vwl", "vwh", "vctrl", "vtune", "low", "high",
          "low_load", "high_load"))}
.options method=trap
.control
set filetype=binary
tran {step} {end:.6e} 0 {step} uic
write {raw} v(ramp) v(low) v(high) v(vdd) i(vmon_supply)
echo {fb.DONE_MARK}
.endc
.end
"""


# ---------------------------------------------------------------- measurements

def sweep_trips(time, ramp, out, vdd, start, turn, stop, asserts_on_rise):
    """Trip levels of one comparator over a sweep up (start to turn) and down (turn to stop).

    The output is asserted above the window when asserts_on_rise, else below it, so it must
    change once on the way up and once back on the way down. Each trip is the ramp's value,
    without the ripple, where the output first crosses half the supply in that half of the
    sweep. Returns the trip on the way up, the trip on the way down and the count of extra
    crossings (chatter)."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    out = np.asarray(out, dtype=float)
    if not (len(time) == len(ramp) == len(out)) or len(time) < 2:
        raise fb.BenchError("waveforms of unequal length or too short")
    if not (time[0] <= start < turn < stop <= time[-1]):
        raise fb.BenchError("the sweep is not inside the run")
    if not np.all(np.isfinite(out)) or not np.all(np.isfinite(ramp)):
        raise fb.BenchError("waveform holds a value that is not a number")
    rises = fb.crossings(time, out, vdd / 2, "rise")
    falls = fb.crossings(time, out, vdd / 2, "fall")
    up_edges, down_edges = (rises, falls) if asserts_on_rise else (falls, rises)
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[(edges >= start) & (edges <= stop)]

    trips = []
    for first_time, last_time, wanted in ((start, turn, up_edges), (turn, stop, down_edges)):
        inside = edges[(edges >= first_time) & (edges < last_time)]
        if len(inside) == 0:
            raise fb.BenchError(f"no trip between {first_time * 1e9:.1f} and {last_time * 1e9:.1f} ns")
        if not np.any(np.isclose(wanted, inside[0], rtol=0, atol=1e-15)):
            raise fb.BenchError(f"the output moves the wrong way at {inside[0] * 1e9:.1f} ns")
        trips.append(float(np.interp(inside[0], time, ramp)))
    return trips[0], trips[1], len(edges) - 2


def level_at(time, signal, when):
    """The signal's value at a time inside the run."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise fb.BenchError(f"no value at {when * 1e9:.1f} ns: the run is {time[-1] * 1e9:.1f} ns long")
    return float(np.interp(when, time, np.asarray(signal, dtype=float)))


def summary(trips, vdd):
    """Worst figures over samples. trips holds, for each sample, the low comparator's trips up
    and down and the high comparator's, in volts, and its chatter count."""
    if not trips:
        raise fb.BenchError("no sample was measured")
    low_up = np.array([t["low"][0] for t in trips])
    low_down = np.array([t["low"][1] for t in trips])
    high_up = np.array([t["high"][0] for t in trips])
    high_down = np.array([t["high"][1] for t in trips])
    hysteresis = np.concatenate([low_up - low_down, high_up - high_down])
    low_all = np.concatenate([low_up, low_down])
    high_all = np.concatenate([high_up, high_down])
    return {
        "low_trip_min_frac": low_all.min() / vdd,
        "low_trip_max_frac": low_all.max() / vdd,
        "high_trip_min_frac": high_all.min() / vdd,
        "high_trip_max_frac": high_all.max() / vdd,
        "low_up_min_mv": 1000 * low_up.min(),
        "low_up_max_mv": 1000 * low_up.max(),
        "low_down_min_mv": 1000 * low_down.min(),
        "low_down_max_mv": 1000 * low_down.max(),
        "high_up_min_mv": 1000 * high_up.min(),
        "high_up_max_mv": 1000 * high_up.max(),
        "high_down_min_mv": 1000 * high_down.min(),
        "high_down_max_mv": 1000 * high_down.max(),
        "hysteresis_min_mv": 1000 * hysteresis.min(),
        "hysteresis_max_mv": 1000 * hysteresis.max(),
        "chatter": int(sum(t["chatter"] for t in trips)),
    }


# ---------------------------------------------------------------- runs

def run_sample(folder, header, netlist, params, seed):
    """One sweep: the trips, chatter, outputs while disabled and the block's mean current."""
    name = "nominal" if seed is None else f"seed{seed:02d}"
    text, offsets = sample_netlist(netlist, seed)
    cells = folder / f"cells_{name}.sp"
    cells.write_text(text)
    raw = f"{name}.raw"
    _, rung = fb.run_rungs(folder, name,
                           [lambda step=step: deck(header, cells, params, step, raw) for step in STEPS],
                           TROUBLE)
    vectors = fb.read_raw(folder / raw)
    (folder / raw).unlink()
    time = vectors["time"]
    vdd = params["vdd"]
    _, start, turn, stop = sweep_points(vdd)
    result = {
        "low": sweep_trips(time, vectors["v(ramp)"], vectors["v(low)"], vdd, start, turn, stop, False),
        "high": sweep_trips(time, vectors["v(ramp)"], vectors["v(high)"], vdd, start, turn, stop, True),
        "offsets": offsets,
        "step": STEPS[rung],
    }
    result["chatter"] = result["low"][2] + result["high"][2]
    # disabled: high with vtune at TOP before enable, low with vtune at START after the sweep
    result["off_high_v"] = level_at(time, vectors["v(high)"], OFF_S)
    result["off_low_v"] = level_at(time, vectors["v(low)"], stop + DISABLE_HOLD_S)
    # asserted just before each disable, so the off levels mean something
    result["on_low_v"] = level_at(time, vectors["v(low)"], stop)
    keep = (time >= start) & (time <= stop)
    integral = getattr(np, "trapezoid", None) or np.trapz
    result["supply_ua"] = 1e6 * float(integral(vectors["i(vmon_supply)"][keep], time[keep])
                                      / (time[keep][-1] - time[keep][0]))
    return result


def main():
    header, netlist_path = fb.corner_files()
    params = fb.corner_params(header.read_text())
    vdd = params["vdd"]
    netlist = netlist_path.read_text()
    folder = fb.work_folder("vmon")

    nominal = run_sample(folder, header, netlist, params, None)
    low_up, low_down, _ = nominal["low"]
    high_up, high_down, _ = nominal["high"]
    print(f"nominal: low trips {1000 * low_up:.1f} mV up, {1000 * low_down:.1f} mV down;"
          f" high trips {1000 * high_up:.1f} mV up, {1000 * high_down:.1f} mV down;"
          f" chatter {nominal['chatter']}; {nominal['supply_ua']:.2f} uA; step {nominal['step']}",
          flush=True)

    samples = []
    drawn = []
    for seed in SEEDS:
        try:
            result = run_sample(folder, header, netlist, params, seed)
        except fb.BenchError as error:
            # A seed without both trips, or whose run stalls at every step, is not counted,
            # which fails the samples row.
            print(f"seed {seed:2d}: {error}, not counted", flush=True)
            continue
        samples.append(result)
        drawn += result["offsets"]
        print(f"seed {seed:2d}: low {1000 * result['low'][0]:.1f} / {1000 * result['low'][1]:.1f} mV,"
              f" high {1000 * result['high'][0]:.1f} / {1000 * result['high'][1]:.1f} mV,"
              f" chatter {result['chatter']}, step {result['step']}", flush=True)

    figures = summary(samples + [nominal], vdd)
    for name, value in figures.items():
        fb.figure(name, value)
    fb.figure("nominal_hysteresis_low_mv", 1000 * (low_up - low_down))
    fb.figure("nominal_hysteresis_high_mv", 1000 * (high_up - high_down))
    everyone = samples + [nominal]
    fb.figure("off_output_max_v", max(max(r["off_high_v"], r["off_low_v"]) for r in everyone))
    fb.figure("on_output_min_v", min(r["on_low_v"] for r in everyone))
    fb.figure("supply_ua", nominal["supply_ua"])
    fb.figure("samples", len(samples))
    # every ngspice run of this bench, stalled ones included
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    fb.figure("cpu_s", children.ru_utime + children.ru_stime)
    fb.figure("vt_sigma_mv", 1000 * float(np.std(drawn, ddof=1)) if len(drawn) > 1 else float("nan"))


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"vmon bench failed: {error}", file=sys.stderr)
        sys.exit(1)
