#!/usr/bin/env python3
"""PFD least pulse, pump currents, up/dn mismatch, leakage and the offset sink; `mismatch` runs
fixed seeds."""

import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

import flam_bench as fb

SEEDS = range(1, 21)
SIGMA_V = 0.015
MISMATCH_TRIMS = (0, 4, 7)
NOMINAL_TRIMS = range(8)
MID_TRIM = 4

# vctrl is ramped 0.4 V in 1 us: the output's 14 fF then carry about 5 nA, 0.02 % of the
# least current
RAMP_START_S = 0.2e-6
RAMP_STOP_S = 1.2e-6
RAMP_LOW_V = 0.15
RAMP_HIGH_V = 0.55
GRID_V = np.round(np.arange(0.2, 0.5001, 0.025), 3)
MATCH_LOW_V = 0.2
MATCH_HIGH_V = 0.45
EDGE_V = 0.5
ICP_AT_V = 0.35

# The pump is disabled 200 ns into a leakage run, after the supply ramp, and the current read
# at its end: the floating source nodes settle to within 0.5 nA in 300 ns at ff_hot.
LEAK_OFF_S = 200e-9
LEAK_STOP_S = 600e-9
LEAK_LEVELS_V = (0.2, 0.35, 0.5)

PERIOD_S = 4e-9
REF_EDGE_S = 20e-12
REF_SOURCE_OHM = 200
FIRST_EDGE_S = 2e-9
CYCLES = 10
SETTLE_CYCLES = 4

# Offset sink: the PFD's own pulse from ref with its reset cells off and fb held low, so the
# current into vctrl is the sink's alone. The trim steps 0 to 7 in one run, a little before a
# reference edge, and each trim's last two cycles are read.
SINK_LEVELS_V = (0.2, 0.49)
# cycles before the first trim, cycles of each trim, and how many of its last ones are read
SINK_PLAN = (2, 3, 2)
TRIM_CHANGE_BEFORE_S = 0.8e-9
TRIM_EDGE_S = 20e-12
SINK_STEPS = ("5p", "2p", "1p")

# The seeds' sink runs skip the lead cycle and read one cycle of two per trim at steps of up to
# 10 ps, which at tt gives charges within 0.25 % of the nominal plan's; they take trims 0 and 7.
SEED_SINK_PLAN = (0, 2, 1)
SEED_SINK_STEPS = ("10p", "5p", "2p")
SEED_SINK_TRIMS = (0, 7)

# The OSDI devices stall the step at some switch edges on one step sequence and not on a
# neighbouring one. At the cold corners the idle switches' source nodes sit between two
# devices that are off, and the operating point then needs a shunt on every node: 10 pS,
# else 100 pS. Each node tied to vctrl then draws about vctrl times that conductance, which
# a leakage reading includes; the log names the shunt wherever one was used. The rungs
# are tried in turn, every step without a shunt first.
# At ss_cold no shunt up to 100 pS finds the DC runs' operating point with the pump's sources
# held on, so the DC and leakage runs start from a supply ramp instead (uic), as the chip does:
# the bias is within 1 % of its final current 150 ns after the ramp at ss_cold, and the ramp of
# vctrl starts at 200 ns.
POWER_UP_S = 20e-9
DC_STEPS = ("0.5n", "200p", "100p")
LEAK_STEPS = ("200p", "100p", "50p", "20p")
PULSE_STEPS = ("1p", "0.8p", "1.5p", "0.6p")
OP_OPTIONS = ("", "rshunt=1e11", "rshunt=1e10")
OP_LABELS = ("", " and a 10 pS node shunt", " and a 100 pS node shunt")
STEP_TROUBLE = ("timestep too small", "operating point could not", "transient op failed")

DEVICE = re.compile(r"^\s*N\S*\s", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
NEEDED = ("flam_pfd", "flam_cp")


# wire load on the nets between the bench, the detector and the pump
DETECTOR_WIRES = "".join(f"Cw_{net} {net} 0 {{cwire}}\n"
                         for net in ("iu", "ref", "fb", "up", "upb", "dn", "dnb", "sink", "sinkb"))


def cells_in(netlist):
    """Lower-case names of the subcircuits a netlist defines."""
    return {m.group(1).lower() for m in map(SUBCKT.match, netlist.splitlines()) if m}


def with_offsets(netlist, draw):
    """The netlist with delvtrand from draw() on every device statement, and the offsets."""
    lines = netlist.splitlines()
    out = []
    offsets = []
    pending = None
    for line in lines + [""]:
        if line.lstrip().startswith("+") and pending is not None:
            pending.append(line)
            continue
        if pending is not None:
            if "delvtrand" in " ".join(pending).lower():
                raise fb.BenchError(f"device already carries an offset: {pending[0].strip()}")
            offsets.append(draw())
            pending[-1] = f"{pending[-1].rstrip()} delvtrand={offsets[-1]:.6g}"
            out += pending
            pending = None
        if DEVICE.match(line):
            pending = [line]
        else:
            out.append(line)
    if not offsets:
        raise fb.BenchError("the netlist has no device lines")
    return "\n".join(out[:-1]) + "\n", offsets


def ramp_currents(time, vctrl, current, sign=1.0):
    """Current on GRID_V from a vctrl ramp, taken from the ramp's start onward."""
    time = np.asarray(time, dtype=float)
    keep = time >= RAMP_START_S
    level = np.asarray(vctrl, dtype=float)[keep]
    value = sign * np.asarray(current, dtype=float)[keep]
    if len(level) < 2 or np.any(np.diff(level) < 0):
        raise fb.BenchError("vctrl does not ramp upward over the run")
    if level[0] > GRID_V[0] or level[-1] < GRID_V[-1]:
        raise fb.BenchError(f"the ramp spans {level[0]:.3f} to {level[-1]:.3f} V only")
    return np.interp(GRID_V, level, value)


def mismatch_pct(up, dn):
    """(up - dn) over their mean, in percent, point by point."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise fb.BenchError("a pump current is zero or of the wrong sign")
    return 200 * (up - dn) / (up + dn)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise fb.BenchError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def at_level(level):
    index = np.nonzero(np.isclose(GRID_V, level))[0]
    if len(index) != 1:
        raise fb.BenchError(f"{level} V is not a grid point")
    return int(index[0])


def in_band(low=MATCH_LOW_V, high=MATCH_HIGH_V):
    return (GRID_V >= low - 1e-9) & (GRID_V <= high + 1e-9)


def pulse_widths(time, wave, level, start):
    """Widths of the high pulses that rise after `start`."""
    rises = fb.crossings(time, wave, level, "rise")
    falls = fb.crossings(time, wave, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise fb.BenchError("no complete pulse after the settling time")
    return np.array(widths)


def cycle_charges(time, current, first, period, count):
    """Charge of each window [first + k period, first + (k + 1) period)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if first < time[0] or first + count * period > time[-1]:
        raise fb.BenchError("the run does not cover the charge windows")
    charges = []
    for k in range(count):
        start = first + k * period
        grid = np.union1d(time[(time > start) & (time < start + period)], [start, start + period])
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def values_at(time, signal, moments):
    time = np.asarray(time, dtype=float)
    if min(moments) < time[0] or max(moments) > time[-1]:
        raise fb.BenchError("a sampling time lies outside the run")
    return np.interp(moments, time, signal)


def trim_sources(trim):
    bits = "".join(f"Vt{k} t{k} 0 {{vdd}}\n" if (trim >> k) & 1 else f"Vt{k} t{k} 0 0\n"
                   for k in range(3))
    return bits


def bias_lines(cells):
    """The real bias where the netlist has it, with the ring's input as its second load."""
    if "flam_bias" in cells:
        return ("Xbias vdd 0 en_bias iu iu_ring vlo vmid vhi vwl vwh flam_bias\n"
                "Nring_top ring_mid iu_ring vdd vdd pmos_slvt nfin=8\n"
                "Nring_bot iu_ring iu_ring ring_mid vdd pmos_slvt nfin=8\n"
                "Cw_iu_ring iu_ring 0 {cwire}\nCw_ring_mid ring_mid 0 {cwire}\n")
    return "Riu iu 0 {82.5k*rscale}\n"


def power_up(enable=None):
    """Supply and enables ramped together from 0 V, for a run that starts with uic; the pump's
    enable follows `enable` where given."""
    ramp = f"PWL(0 0 {POWER_UP_S:.4e} {{vdd}})"
    return f"Vdd vdd 0 {ramp}\nVen_bias en_bias 0 {ramp}\nVen en 0 {enable or ramp}\n"


def dc_deck(header, netlist, cells, trim, vdd, step, options):
    """Up then dn held on, vctrl ramped by a source, each run from its own supply ramp."""
    ramp = (f"PWL(0 {RAMP_LOW_V} {RAMP_START_S:.4e} {RAMP_LOW_V} "
            f"{RAMP_STOP_S:.4e} {RAMP_HIGH_V})")
    return f"""* pump currents against vctrl, trim {trim}
.include {header}
.include {netlist}
{power_up()}{bias_lines(cells)}{trim_sources(trim)}Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vhold vctrl 0 {ramp}
Vclose close 0 0
Vsink sink 0 0
Vsinkb sinkb 0 {{vdd}}
Xcp vdd 0 en close sink sinkb up upb dn dnb iu t0 t1 t2 vctrl flam_cp
Cw_iu iu 0 {{cwire}}
.options method=trap chgtol=1e-18 {options}
.control
tran 5n {RAMP_STOP_S:.4e} 0 {step} uic
wrdata pump_up.txt v(vctrl) i(vhold)
alter Vup dc=0
alter Vupb dc={vdd}
alter Vdn dc={vdd}
alter Vdnb dc=0
tran 5n {RAMP_STOP_S:.4e} 0 {step} uic
wrdata pump_dn.txt v(vctrl) i(vhold)
echo {fb.DONE_MARK}
.endc
.end
"""


def leak_deck(header, netlist, cells, level, disabled, step, options):
    """Both inputs idle and vctrl held at `level`; en falls early in the run when `disabled`."""
    enable = (f"PWL(0 0 {POWER_UP_S:.4e} {{vdd}} {LEAK_OFF_S:.4e} {{vdd}} {LEAK_OFF_S + 5e-9:.4e} 0)"
              if disabled else None)
    return f"""* pump leakage at {level} V, {'disabled' if disabled else 'idle'}
.include {header}
.include {netlist}
{power_up(enable)}{bias_lines(cells)}{trim_sources(7)}Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vhold vctrl 0 {level}
Vclose close 0 0
Vsink sink 0 0
Vsinkb sinkb 0 {{vdd}}
Xcp vdd 0 en close sink sinkb up upb dn dnb iu t0 t1 t2 vctrl flam_cp
Cw_iu iu 0 {{cwire}}
.options method=trap chgtol=1e-18 {options}
.control
tran 1n {LEAK_STOP_S:.4e} 0 {step} uic
wrdata pump_leak.txt i(vhold)
echo {fb.DONE_MARK}
.endc
.end
"""


def pulse_deck(header, netlist, cells, vdd, step, options):
    """Reference and feedback edges together, each through the pad's source resistance; the
    pump at mid trim loads the PFD, vctrl is held, and close is low so the sink stays off."""
    stop = FIRST_EDGE_S + CYCLES * PERIOD_S
    high = PERIOD_S / 2 - REF_EDGE_S
    clock = f"PULSE(0 {{vdd}} {FIRST_EDGE_S:.4e} {REF_EDGE_S:.3e} {REF_EDGE_S:.3e} {high:.4e} {PERIOD_S:.4e})"
    return f"""* least PFD pulse and the pump's net charge in lock
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 {{vdd}}
{bias_lines(cells)}{trim_sources(MID_TRIM)}Vref ref_source 0 {clock}
Vfb fb_source 0 {clock}
Rref ref_source ref {REF_SOURCE_OHM}
Rfb fb_source fb {REF_SOURCE_OHM}
Xpfd vdd 0 en ref fb up upb dn dnb sink sinkb flam_pfd
Xcp vdd 0 en close sink sinkb up upb dn dnb iu t0 t1 t2 vctrl flam_cp
Vclose close 0 0
Vhold vctrl 0 {ICP_AT_V}
{DETECTOR_WIRES}* the cells start idle: with both clocks low their outputs hold either state
.ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.arm_ref)={vdd} v(xpfd.arm_fb)={vdd}
.options method=trap {options}
.control
tran 1p {stop:.4e} 0 {step}
wrdata pump_pulse.txt v(up) v(dn) i(vhold)
echo {fb.DONE_MARK}
.endc
.end
"""


def sink_edges(trims, plan=SINK_PLAN):
    """Reference edge times of the sink run, and the cycles read for each trim in turn."""
    lead, per_trim, count = plan
    if not 0 < count <= per_trim:
        raise fb.BenchError(f"the sink run cannot read {count} of {per_trim} cycles")
    edges = FIRST_EDGE_S + PERIOD_S * np.arange(lead + per_trim * len(trims))
    read = []
    for index in range(len(trims)):
        last = lead + per_trim * (index + 1)
        read.append(list(range(last - count, last)))
    return edges, read


def trim_waves(trims, vdd, plan=SINK_PLAN):
    """PWL trim bits that hold each trim for its cycles, changing just before a reference edge."""
    edges, _ = sink_edges(trims, plan)
    lead, per_trim, _ = plan
    sources = []
    for bit in range(3):
        level = [vdd * ((trim >> bit) & 1) for trim in trims]
        points = [(0.0, level[0])]
        for index in range(1, len(trims)):
            if level[index] != level[index - 1]:
                moment = edges[lead + per_trim * index] - TRIM_CHANGE_BEFORE_S
                points += [(moment, level[index - 1]), (moment + TRIM_EDGE_S, level[index])]
        text = " ".join(f"{time:.4e} {value:.4g}" for time, value in points)
        sources.append(f"Vt{bit} t{bit} 0 PWL({text})\n")
    return "".join(sources)


def sink_deck(header, netlist, cells, level, trims, vdd, plan, step, options):
    """The sink's pulses alone: the PFD's reset cells are off and fb is held low, close is high,
    and vctrl is held at `level`; the trim steps through `trims`."""
    edges, _ = sink_edges(trims, plan)
    stop = edges[-1] + PERIOD_S
    high = PERIOD_S / 2 - REF_EDGE_S
    clock = f"PULSE(0 {{vdd}} {FIRST_EDGE_S:.4e} {REF_EDGE_S:.3e} {REF_EDGE_S:.3e} {high:.4e} {PERIOD_S:.4e})"
    return f"""* offset sink's charge at {level} V, trims {' '.join(map(str, trims))}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 {{vdd}}
Ven_pfd en_pfd 0 0
Vclose close 0 {{vdd}}
{bias_lines(cells)}{trim_waves(trims, vdd, plan)}Vref ref_source 0 {clock}
Rref ref_source ref {REF_SOURCE_OHM}
Rfb fb 0 {REF_SOURCE_OHM}
Xpfd vdd 0 en_pfd ref fb up upb dn dnb sink sinkb flam_pfd
Xcp vdd 0 en close sink sinkb up upb dn dnb iu t0 t1 t2 vctrl flam_cp
Vhold vctrl 0 {level}
{DETECTOR_WIRES}.ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd} v(xpfd.arm_ref)=0 v(xpfd.arm_fb)=0
.options method=trap {options}
.control
tran 10p {stop:.4e} 0 {step}
wrdata pump_sink.txt v(sink) i(vhold)
echo {fb.DONE_MARK}
.endc
.end
"""


def sink_charges(folder, header, netlist, cells, level, trims, vdd, name, plan=SINK_PLAN,
                 steps=SINK_STEPS, require_charge=True):
    """Charge the sink takes from vctrl in one cycle (positive), and its pulse width, by trim."""
    deck = partial(sink_deck, header, netlist, cells, level, tuple(trims), vdd, plan)
    run_steps(folder, name, deck, steps, ("pump_sink.txt",))
    time, (sink, current) = fb.read_wrdata(folder / "pump_sink.txt", 2)
    return sink_readings(time, sink, current, trims, vdd, plan, require_charge)


def sink_readings(time, sink, current, trims, vdd, plan=SINK_PLAN, require_charge=True):
    """Per trim, the sink's charge from vctrl in a cycle and its pulse width. A sink that takes
    no charge fails, unless require_charge is False, where the model reads it as no sink."""
    edges, read = sink_edges(trims, plan)
    charges = []
    widths = []
    for cycles in read:
        start = edges[cycles[0]] - PERIOD_S / 4
        charge = cycle_charges(time, current, start, PERIOD_S, len(cycles))
        charges.append(-float(np.mean(charge)))
        width = pulse_widths(time, sink, vdd / 2, start)[:len(cycles)]
        if len(width) < len(cycles):
            raise fb.BenchError("the sink gave fewer pulses than the cycles read")
        widths.append(float(np.mean(width)))
    charges = np.array(charges)
    if require_charge and np.any(charges <= 0):
        raise fb.BenchError("the sink takes no charge from vctrl in some trim")
    return np.clip(charges, 0, None), np.array(widths)


def t_off(charges, up_currents):
    """Lead of the reference in lock, the sink's charge over the up current, by trim. A sink
    that takes nothing gives no lead, which the t_off rows then fail."""
    charges = np.asarray(charges, dtype=float)
    up_currents = np.asarray(up_currents, dtype=float)
    if np.any(up_currents <= 0) or np.any(charges < 0):
        raise fb.BenchError("a sink charge or up current is of the wrong sign, or an up current is zero")
    return charges / up_currents


def up_at(up, level):
    """Up current at `level` from a curve on GRID_V."""
    if not GRID_V[0] - 1e-9 <= level <= GRID_V[-1] + 1e-9:
        raise fb.BenchError(f"{level} V lies outside the measured grid")
    return float(np.interp(level, GRID_V, up))


def measure_sink(folder, header, netlist, vdd, level=ICP_AT_V, trims=NOMINAL_TRIMS,
                 require_charge=True):
    """Sink charge per cycle (C), pulse width (s) and mean current in the pulse (A) for each
    trim at one vctrl level, for the model's t_off."""
    cells = cells_in(Path(netlist).read_text())
    charges, widths = sink_charges(folder, header, netlist, cells, level, list(trims), vdd,
                                   f"pump_sink_{level}", require_charge=require_charge)
    return {trim: (float(charge), float(width), float(charge / width))
            for trim, charge, width in zip(trims, charges, widths)}


def run_steps(folder, name, deck, steps, outputs):
    """Run deck(step, options) on each rung until one gives a clean log."""
    rungs = [(step, options, label) for options, label in zip(OP_OPTIONS, OP_LABELS)
             for step in steps]

    def fresh(step, options):
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        return deck(step, options)

    decks = [partial(fresh, step, options) for step, options, _ in rungs]
    _, attempt = fb.run_rungs(folder, name, decks, STEP_TROUBLE)
    if attempt:
        step, _, label = rungs[attempt]
        print(f"note: {name} ran at a {step} step limit{label} after {attempt} stalled runs")


def dc_currents(folder, header, netlist, cells, trim, vdd, name):
    deck = partial(dc_deck, header, netlist, cells, trim, vdd)
    run_steps(folder, name, deck, DC_STEPS, ("pump_up.txt", "pump_dn.txt"))
    time, (vctrl, current) = fb.read_wrdata(folder / "pump_up.txt", 2)
    up = ramp_currents(time, vctrl, current, 1.0)
    time, (vctrl, current) = fb.read_wrdata(folder / "pump_dn.txt", 2)
    dn = ramp_currents(time, vctrl, current, -1.0)
    return up, dn


def trim_line(folder, header, netlist, cells, vdd, prefix="pump_t"):
    """Up and down curves of all eight trims, from DC runs at trims 0 and 7 only.

    Each trim step adds whole units of the same source, so trims 1 to 6 lie on the line
    between the two measured ends."""
    ends = [dc_currents(folder, header, netlist, cells, trim, vdd, f"{prefix}{trim}") for trim in (0, 7)]
    return interpolate_trims(*ends)


def interpolate_trims(low, high):
    curves = []
    for trim in range(8):
        share = trim / 7
        curves.append(tuple((1 - share) * np.asarray(low[kind]) + share * np.asarray(high[kind])
                            for kind in (0, 1)))
    return curves


def leakage(folder, header, netlist, cells):
    """Current into vctrl at each level, idle and then disabled."""
    readings = []
    for disabled in (False, True):
        for level in LEAK_LEVELS_V:
            deck = partial(leak_deck, header, netlist, cells, level, disabled)
            name = f"pump_leak_{'off' if disabled else 'idle'}_{level}"
            run_steps(folder, name, deck, LEAK_STEPS, ("pump_leak.txt",))
            time, (current,) = fb.read_wrdata(folder / "pump_leak.txt", 1)
            readings.append(float(values_at(time, current, [LEAK_STOP_S - 1e-9])[0]))
    return np.array(readings)


def pulses(folder, header, netlist, cells, vdd):
    deck = partial(pulse_deck, header, netlist, cells, vdd)
    run_steps(folder, "pump_pulse", deck, PULSE_STEPS, ("pump_pulse.txt",))
    time, (up, dn, current) = fb.read_wrdata(folder / "pump_pulse.txt", 3)
    start = FIRST_EDGE_S + SETTLE_CYCLES * PERIOD_S - PERIOD_S / 4
    up_widths = pulse_widths(time, up, vdd / 2, start)
    dn_widths = pulse_widths(time, dn, vdd / 2, start)
    count = CYCLES - SETTLE_CYCLES - 1
    charges = cycle_charges(time, current, start, PERIOD_S, count)
    return up_widths, dn_widths, charges


def nominal(folder, header, netlist, cells, vdd):
    up_widths, dn_widths, charges = pulses(folder, header, netlist, cells, vdd)
    fb.figure("pfd_min_pulse_ps", 1e12 * min(up_widths.min(), dn_widths.min()))
    fb.figure("pfd_up_pulse_ps", 1e12 * up_widths.mean())
    fb.figure("pfd_dn_pulse_ps", 1e12 * dn_widths.mean())
    fb.figure("lock_charge_fc", 1e15 * charges.mean())

    band = in_band()
    mid = at_level(ICP_AT_V)
    edge = at_level(EDGE_V)
    worst_band = []
    worst_edge = []
    for trim in NOMINAL_TRIMS:
        up, dn = dc_currents(folder, header, netlist, cells, trim, vdd, f"pump_dc_t{trim}")
        split = mismatch_pct(up, dn)
        worst_band.append(worst(split[band]))
        worst_edge.append(split[edge])
        mean = (up[mid] + dn[mid]) / 2
        if trim == MID_TRIM:
            fb.figure("icp_up_ua", 1e6 * up[mid])
            fb.figure("icp_dn_ua", 1e6 * dn[mid])
            flat = (up + dn)[in_band(0.25, 0.45)] / (2 * mean) - 1
            fb.figure("icp_flatness_pct", 100 * worst(flat))
        if trim == min(NOMINAL_TRIMS):
            fb.figure("icp_min_ua", 1e6 * mean)
        if trim == max(NOMINAL_TRIMS):
            fb.figure("icp_max_ua", 1e6 * mean)
    fb.figure("mismatch_max_pct", abs(worst(worst_band)))
    fb.figure("mismatch_0v5_pct", abs(worst(worst_edge)))

    leaks = leakage(folder, header, netlist, cells)
    half = len(LEAK_LEVELS_V)
    fb.figure("leak_idle_na", 1e9 * abs(worst(leaks[:half])))
    fb.figure("leak_off_na", 1e9 * abs(worst(leaks[half:])))
    fb.figure("leak_na", 1e9 * abs(worst(leaks)))


def offset_sink(folder, header, netlist, cells, vdd):
    """The sink's charge and the lead t_off it sets, over every trim at both vctrl levels."""
    up_curves = [dc_currents(folder, header, netlist, cells, trim, vdd, f"pump_dc_t{trim}")[0]
                 for trim in NOMINAL_TRIMS]
    leads = []
    charges = []
    widths = []
    for level in SINK_LEVELS_V:
        charge, width = sink_charges(folder, header, netlist, cells, level, list(NOMINAL_TRIMS),
                                     vdd, f"pump_sink_{level}", require_charge=False)
        leads += list(t_off(charge, [up_at(up, level) for up in up_curves]))
        charges += list(charge)
        widths += list(width)
    fb.figure("sink_charge_min_fc", 1e15 * min(charges))
    fb.figure("sink_charge_max_fc", 1e15 * max(charges))
    fb.figure("sink_width_ps", 1e12 * float(np.mean(widths)))
    fb.figure("t_off_min_ns", 1e9 * min(leads))
    fb.figure("t_off_max_ns", 1e9 * max(leads))


def mismatch(folder, header, netlist_text, cells, vdd):
    """Worst up/dn mismatch of each seed over the band and the trims, the mid-trim current
    against the run without offsets, and t_off at the end trims and both levels."""
    band = in_band()
    mid = at_level(ICP_AT_V)
    clean = folder / "pump_cells.sp"
    clean.write_text(netlist_text)
    up, dn = dc_currents(folder, header, clean, cells, MID_TRIM, vdd, "pump_dc_clean")
    reference = (up[mid] + dn[mid]) / 2
    drawn = []
    worst_split = []
    current_error = []
    leads = []
    for seed in SEEDS:
        generator = np.random.default_rng(seed)
        text, offsets = with_offsets(netlist_text, lambda: float(generator.normal(0.0, SIGMA_V)))
        drawn += offsets
        sample = folder / f"pump_cells_{seed}.sp"
        sample.write_text(text)
        curves = [dc_currents(folder, header, sample, cells, trim, vdd, f"pump_dc_s{seed}_t{trim}")
                  for trim in MISMATCH_TRIMS]
        worst_split.append(worst([worst(mismatch_pct(up, dn)[band]) for up, dn in curves]))
        up, dn = curves[MISMATCH_TRIMS.index(MID_TRIM)]
        current_error.append((up[mid] + dn[mid]) / (2 * reference) - 1)
        for level in SINK_LEVELS_V:
            charges, _ = sink_charges(folder, header, sample, cells, level, SEED_SINK_TRIMS, vdd,
                                      f"pump_sink_s{seed}_{level}", SEED_SINK_PLAN, SEED_SINK_STEPS)
            ups = [up_at(curves[MISMATCH_TRIMS.index(trim)][0], level) for trim in SEED_SINK_TRIMS]
            leads += list(t_off(charges, ups))
    fb.figure("mismatch_worst_pct", abs(worst(worst_split)))
    fb.figure("mismatch_rms_pct", float(np.sqrt(np.mean(np.square(worst_split)))))
    fb.figure("icp_spread_pct", 100 * abs(worst(current_error)))
    fb.figure("t_off_min_ns", 1e9 * min(leads))
    fb.figure("t_off_max_ns", 1e9 * max(leads))
    fb.figure("mismatch_samples", len(worst_split))
    fb.figure("vt_sigma_mv", 1e3 * float(np.std(drawn)))


def main(argv):
    mode = argv[1] if len(argv) > 1 else "nominal"
    if mode not in ("nominal", "sink", "mismatch"):
        raise fb.BenchError(f"unknown mode {mode}: nominal, sink or mismatch")
    header, netlist = fb.corner_files()
    vdd = fb.corner_params(header.read_text())["vdd"]
    netlist_text = netlist.read_text()
    cells = cells_in(netlist_text)
    for needed in NEEDED:
        if needed not in cells:
            raise fb.BenchError(f"the netlist has no subcircuit {needed}")
    if "flam_bias" not in cells:
        print("note: iu comes from a resistor stand-in, since the netlist has no flam_bias")
    folder = fb.work_folder("pump").resolve()
    if mode == "nominal":
        nominal(folder, header.resolve(), netlist.resolve(), cells, vdd)
    elif mode == "sink":
        offset_sink(folder, header.resolve(), netlist.resolve(), cells, vdd)
    else:
        mismatch(folder, header.resolve(), netlist_text, cells, vdd)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except fb.BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
