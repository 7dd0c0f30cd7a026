#!/usr/bin/env python3
"""Flam's model and loop benches: measure this corner's blocks, preset the loop, run it."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from functools import partial
from pathlib import Path

import numpy as np

import flam_bench as fb
import loop_measure as lm
import pump
import vco

ROOT = Path(__file__).resolve().parents[1]
# the model package sits at the root, beside benches/
sys.path.insert(0, str(ROOT))
from model import channels, settle  # noqa: E402
from model.match import loop_from_presets, step_error_pct  # noqa: E402
from model.params import ModelError  # noqa: E402

STANDINS = ROOT / "benches" / "standin"
LOGIC = [ROOT / "benches" / "cosim" / "flam_loop_logic.sv", ROOT / "rtl" / "flam_mash.sv"]

F_REF = 250e6
T_REF = 1 / F_REF
SETTLE_CHANNEL = (20, 1, 3)
COUNT_CHANNELS = ((20, 1, 3), (16, 1, 3))
# 6.0 GHz in integer mode: the divider at 24
POWER_CHANNEL = (24, 0, 2)
POWER_CYCLES = 8
BLOCKS = ("flam_bias", "flam_pfd", "flam_cp", "flam_lf", "flam_vco", "flam_buf", "flam_div")

IU_NOMINAL = 4e-6

STEPS_PER_CYCLE = 50
# The kit's devices stall the step at some switching instants on one step sequence and not on a
# neighbouring one ("timestep too small"). A stalled run is repeated at a finer step limit.
STEP_LADDER = (STEPS_PER_CYCLE, 56, 64)
# The settling run pauses every CHECK_EVERY_NS from CHECK_FROM_NS after the first compared edge
# and stops once two successive checks show lock; SETTLE_NS is its longest run. Its first stop
# comes after the 0.6 us that model_match compares.
SETTLE_NS = 1620
CHECK_FROM_NS = 580
CHECK_EVERY_NS = 40
# Phase step of the settling run against the locked phase, fb early. At tt it is the step whose
# response model_match compares: 0.25 ns stands well above the run's static errors and settles
# in about 0.95 us with the two-check rule, where a 1 ns step needs about 1.24 us. Elsewhere
# 0.2 ns, though the window still needs about 1 us to reach 10 ppm (980 ns at ss_cold), since
# the preset's few tenths of a mV on vtune die away with the filter zero's time constant.
STEP_TYPICAL_S = 0.25e-9
STEP_CORNER_S = 0.2e-9
COUNT_CYCLES = 10
REF_EDGE_PS = 20
REF_SOURCE_OHM = 200
SUPPLY_RAMP_PS = 500

# Each run powers up from zero (uic) with the phase detector held and the reference still,
# pauses this long after power-up, and then places the reference against the next divided
# edge and releases the detector half a period before that edge. The release also opens the
# bypass of the ring's filtered fixed current (close), so it waits, as the sequencer's bias wait
# does, for that current to settle (vco row vco_fixed_settle, at most 200 ns); by then the
# bias, the pump's replica loop and the filter's vtune node have settled too (at 60 ns three
# of the first five count cycles at ss_cold still carried up to +4 fC of settling charge).
RELEASE_AFTER = 200e-9
COUNT_RELEASE_AFTER = 200e-9
D_DELAY_PS = 500
# a source held still until the bench places it
IDLE_S = 1.0

FREQ_LIMIT_PPM = 10
HOLD_LIMIT_PS = 2.0


# ---------------------------------------------------------------- netlists

def subckt_blocks(text):
    """Top-level subcircuits of a netlist: name -> text, from .subckt to .ends."""
    blocks = {}
    current = None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            lines = [line]
        elif current is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[current] = "\n".join(lines) + "\n"
                current = None
    return blocks


def compose_cells(netlist_text, standins, required=BLOCKS, ring_curve=None):
    """The corner's transistor cells with some blocks replaced by their bench stand-ins."""
    blocks = subckt_blocks(netlist_text)
    missing = [name for name in required if name not in blocks and name not in standins]
    if missing:
        raise fb.BenchError(f"the netlist lacks {', '.join(missing)}")
    kept = [text for name, text in blocks.items() if name not in standins]
    for name in standins:
        if name == "flam_vco" and "flam_div" not in standins:
            kept.append(vco_standin(ring_curve))
        # with the divider's stand-in, the behavioural ring and divider live in the deck itself
        elif name not in ("flam_vco", "flam_div"):
            kept.append((STANDINS / f"{name}.sp").read_text())
    return "\n".join(kept)


def element_values(subckt_text, prefix, scale):
    """Values of the R or C elements of a subcircuit, {value*scale} evaluated, by name."""
    values = {}
    for line in subckt_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith(prefix) or words[0].lower().startswith("cw_"):
            continue
        match = re.fullmatch(r"\{([0-9.eE+-]+)([fpnumk]?)\*(rscale|cscale)\}", words[3])
        if not match:
            raise fb.BenchError(f"can't read the value of {words[0]}: {words[3]}")
        unit = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
        values[words[0]] = (words[1], words[2], float(match.group(1)) * unit[match.group(2)] * scale)
    return values


# ---------------------------------------------------------------- block measurements

def choose_band(folder, header, cells_file, vdd, target):
    """The sequencer's band search on this corner's ring, each band measured at vmid."""
    def at_mid(band):
        return vco.measure(folder, header, cells_file, vdd, band, 0.35, target, 2e-9)[0]
    return channels.search_band(at_mid, target)


def tuning_curve(folder, header, cells_file, vdd, band, target, points=(0.25, 0.3, 0.35, 0.4, 0.45)):
    curve = []
    for vtune_value in points:
        frequency, _ = vco.measure(folder, header, cells_file, vdd, band, vtune_value, target, 2e-9)
        curve.append((vtune_value, frequency))
    return curve


def preset_vtune(band, curve, target):
    """vtune for the target frequency, and the gain there, by the model's lock-point rule."""
    try:
        return channels.Band(band, tuple(p[0] for p in curve), tuple(p[1] for p in curve)).lock_point(target)
    except ModelError as error:
        raise fb.BenchError(str(error)) from error


def pump_curves(folder, header, cells_file, vdd):
    """Mean of the pump's up and down currents on pump.GRID_V, for each trim, from this
    corner's pump at trims 0 and 7; the two DC runs serve every channel."""
    cells = pump.cells_in(Path(cells_file).read_text())
    return [(up + dn) / 2 for up, dn in pump.trim_line(folder, header, cells_file, cells, vdd)]


def pump_currents(curves, vtune_value):
    """Each trim's pump current at vtune, rising with the trim."""
    currents = [float(np.interp(vtune_value, pump.GRID_V, curve)) for curve in curves]
    if np.any(np.diff(currents) <= 0):
        raise fb.BenchError("the pump's current does not rise with its trim")
    return currents


# ---------------------------------------------------------------- loop decks

def code_sources(band, trim):
    lines = ["Ven en 0 {vdd}",
             f"Ven_pfd en_pfd 0 PULSE({release_pulse(IDLE_S)})"]
    for bit in range(3):
        lines.append(f"Vt{bit} t{bit} 0 {'{vdd}' if (trim >> bit) & 1 else '0'}")
    for bit in range(5):
        lines.append(f"Vb{bit} b{bit} 0 {'{vdd}' if (band >> bit) & 1 else '0'}")
    lines += ["Vcal_lo cal_lo 0 0", "Vcal_mid cal_mid 0 0", "Vcal_hi cal_hi 0 0"]
    return "\n".join(lines)


def logic_bridges(divider_model):
    """The modulator (and in the behavioural loop the divider) through ngspice's Icarus bridge.

    The bridge lists a vector's bits most significant first."""
    vco_in = "vco_d" if divider_model else "vco_none"
    lines = [
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)",
        '.model logic_model d_cosim simulation="ivlng" sim_args=["logic.vvp"]',
        f"alogic [{vco_in} fb_d] [fbm_d d4_d d3_d d2_d d1_d d0_d] logic_model",
        "ad [d4_d d3_d d2_d d1_d d0_d] [dl4 dl3 dl2 dl1 dl0] to_analog",
    ]
    if not divider_model:
        lines += [".model tie_low d_pulldown(load=1e-15)", "atie vco_none tie_low",
                  "afb [clkdiv] [fb_d] to_logic"]
    # the logic's output flops drive the divider's pins through two kit inverters
    for bit in range(5):
        lines += [
            f"Nd{bit}_p1 db{bit} dl{bit} vdd_logic vdd_logic pmos_rvt nfin=2",
            f"Nd{bit}_n1 db{bit} dl{bit} 0 0 nmos_rvt nfin=2",
            f"Nd{bit}_p2 d{bit} db{bit} vdd_logic vdd_logic pmos_rvt nfin=2",
            f"Nd{bit}_n2 d{bit} db{bit} 0 0 nmos_rvt nfin=2",
            f"Cw_db{bit} db{bit} 0 {{cwire}}",
            f"Cw_d{bit} d{bit} 0 {{cwire}}",
        ]
    return "\n".join(lines)


def compile_logic(folder, channel, divider_model):
    n, k, m = channel
    fractional = int(k != 0)
    command = ["iverilog", "-g2012", "-o", str(folder / "logic.vvp"),
               f"-Pflam_loop_logic.N={n}", f"-Pflam_loop_logic.K={k}", f"-Pflam_loop_logic.M={m}",
               f"-Pflam_loop_logic.FRAC={fractional}", f"-Pflam_loop_logic.DIVIDER_MODEL={int(divider_model)}",
               f"-Pflam_loop_logic.D_DELAY_PS={D_DELAY_PS}", "-s", "flam_loop_logic"]
    result = subprocess.run(command + [str(path) for path in LOGIC], capture_output=True, text=True)
    if result.returncode != 0:
        raise fb.BenchError(f"iverilog failed: {result.stderr.strip()}")


def vco_model(curve):
    """The ring's stand-in for the behavioural loop: an XSPICE oscillator on the fitted curve,
    carried on straight beyond the measured points."""
    volts = [point[0] for point in curve]
    hertz = [point[1] for point in curve]
    slope_low = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    slope_high = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    volts = [0.0] + volts + [1.0]
    hertz = [hertz[0] - slope_low * curve[0][0]] + hertz + [hertz[-1] + slope_high * (1.0 - curve[-1][0])]
    control = " ".join(f"{value:.5g}" for value in volts)
    frequency = " ".join(f"{value:.6e}" for value in hertz)
    return (f".model vco_model d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 "
            "init_phase=0 rise_delay=1e-12 fall_delay=1e-12)")


def vco_standin(curve):
    """flam_vco's stand-in for a loop with the transistor divider: the fitted oscillator driving
    the three ring nodes through 500 Ohm, and a diode input like the ring's for the bias."""
    return f"""* Flam ring stand-in, fitted to this corner's ring bench
.subckt flam_vco vdd vss en close vtune iu_ring b0 b1 b2 b3 b4 p1 p2 p3
Nin_top in_mid iu_ring vdd vdd pmos_slvt nfin=8
Nin_bot iu_ring iu_ring in_mid vdd pmos_slvt nfin=8
aosc vtune osc vco_model
aout [osc osc osc] [q1 q2 q3] vco_node
R1 q1 p1 500
R2 q2 p2 500
R3 q3 p3 500
{vco_model(curve)}
.model vco_node dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=25e-12 t_fall=25e-12)
.ends flam_vco
"""


def loop_deck(setup, channel, pause, stop, divider_model, curve=None, steps=STEPS_PER_CYCLE):
    """A closed-loop deck at this corner: transistor top, or behavioural ring and divider."""
    band, trim, vtune_value = setup["band"], setup["trim"], setup["vtune"]
    step = 1 / (steps * float(channel_frequency(channel)))
    if divider_model:
        core = f"""* bias, PFD, pump and filter as in flam_pll; behavioural ring and divider
Xbias vdd 0 en iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias
Xpfd vdd 0 en_pfd ref clkdiv up upb dn dnb sink sinkb flam_pfd
Xcp vdd 0 en en_pfd sink sinkb up upb dn dnb iu_cp t0 t1 t2 vctrl flam_cp
Xlf vdd 0 vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi flam_lf
Nring_top ring_mid iu_ring vdd vdd pmos_slvt nfin=8
Nring_bot iu_ring iu_ring ring_mid vdd pmos_slvt nfin=8
aosc vtune vco_d vco_model
{vco_model(curve)}
afbm [fbm_d vco_d] [fbm clkout] to_analog
Nfb_p1 fbb fbm vdd vdd pmos_rvt nfin=2
Nfb_n1 fbb fbm 0 0 nmos_rvt nfin=2
Nfb_p2 clkdiv fbb vdd vdd pmos_rvt nfin=6
Nfb_n2 clkdiv fbb 0 0 nmos_rvt nfin=6
"""
        wires = ["iu_cp", "iu_ring", "ring_mid", "vlo", "vmid", "vhi", "vwl", "vwh", "up", "upb",
                 "dn", "dnb", "sink", "sinkb", "vctrl", "vtune", "fbb", "clkdiv"]
        core += "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in wires) + "\n"
        prefix = ""
        saves = "v(ref) v(clkdiv) v(clkout) v(vtune) v(vctrl) v(xlf.c1_top) v(d0) v(d1) v(d2) v(d3) v(d4)"
    else:
        core = f""".include {ROOT / 'blocks' / 'flam_pll.sp'}
Xpll vdd 0 en en_pfd ref t0 t1 t2 b0 b1 b2 b3 b4 cal_lo cal_mid cal_hi d0 d1 d2 d3 d4 clkout clkdiv vtune flam_pll
Cclkout clkout 0 {{10f*cscale}}
Cw_clkout clkout 0 {{cwire}}
Cw_clkdiv clkdiv 0 {{cwire}}
Cw_vtune vtune 0 {{cwire}}
"""
        prefix = "xpll."
        saves = ("v(ref) v(clkdiv) v(clkout) v(xpll.div_clk) v(vtune) v(xpll.vctrl) v(xpll.xlf.c1_top) "
                 "v(d0) v(d1) v(d2) v(d3) v(d4) i(vdd)")
    return f"""Flam loop, N + K/M = {channel[0]} + {channel[1]}/{channel[2]}, band {band}, trim {trim}
.include {setup['header']}
.include {setup['cells']}
{setup['params']}

* supply ramped from zero: the divider's latches have no operating point of their own
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})
Vdd_logic vdd_logic 0 PWL(0 0 {SUPPLY_RAMP_PS}p {{vdd}})
{code_sources(band, trim)}

* reference from a pad buffer: real edges through a source resistance
Vref ref_source 0 PULSE({reference_pulse(IDLE_S)})
Rref ref_source ref {REF_SOURCE_OHM}
Cw_ref ref 0 {{cwire}}

{core}
{logic_bridges(divider_model)}

* filter preset at the calibrated vtune; every other node starts at zero with the supply (uic).
* An operating point at zero supply fails at the cold corners, and the transient op that ngspice
* then falls back on drops these initial values.
.ic v({prefix}vctrl)={vtune_value:.5f} v({prefix}xlf.c1_top)={vtune_value:.5f} v({prefix}xlf.r3_end)={vtune_value:.5f} v(vtune)={vtune_value:.5f}

* The step limit of 50 points a cycle, not the charge tolerance, sets the accuracy here: a
* charge tolerance below the nodes' charges slows the run five times.
.options method=trap
.save {saves}
.control
set filetype=binary
stop when time > {pause:.6e}
tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.endc
.end
"""


def reference_pulse(delay, vdd="{vdd}"):
    """The reference source's pulse values: first edge at `delay`, its 50 % crossing half an
    edge later."""
    return f"0 {vdd} {delay:.6e} {REF_EDGE_PS}p {REF_EDGE_PS}p {T_REF / 2 - REF_EDGE_PS * 1e-12:.6e} {T_REF:.6e}"


def release_pulse(delay, vdd="{vdd}"):
    """The phase detector's enable: rises at `delay` and stays high."""
    return f"0 {vdd} {delay:.6e} 20p 20p {IDLE_S:g} {2 * IDLE_S:g}"


def deck_saves(deck):
    return re.search(r"^\.save (.*)$", deck, re.MULTILINE).group(1)


def channel_frequency(channel):
    n, k, m = channel
    return (Fraction(n) + Fraction(k, m)) * int(F_REF)


# ---------------------------------------------------------------- runs

def run_loop(folder, name, setup, channel, after, pauses, divider_model, curve=None, shift=0.0,
             judge=None):
    """One loop run from power-up: held `after` seconds, then the reference placed `shift` late
    against the next divided edge (first) and the phase detector released half a period before
    it. The run pauses at first + each of `pauses` and ends at the last, or where judge(vectors)
    says so. Returns the vectors, first and the log."""
    compile_logic(folder, channel, divider_model)
    # the stop time as the deck writes it, so the end check compares like with like
    stop = float(f"{after + 3 * T_REF + pauses[-1]:.6e}")
    vdd = setup["vdd"]
    state = {}

    def on_pause(raw):
        vectors = fb.read_raw(raw)
        if "first" not in state:
            check_preset(vectors, setup["vtune"], name)
            first = next_divided_edge(vectors, vdd, T_REF / 2 + 0.1e-9)
            state["first"], state["index"] = first, 0
            delay = first + shift - REF_EDGE_PS * 1e-12 / 2
            return ([f"alter @vref[pulse] = [ {reference_pulse(delay, f'{vdd:g}')} ]",
                     f"alter @ven_pfd[pulse] = [ {release_pulse(first - T_REF / 2, f'{vdd:g}')} ]"],
                    first + pauses[0])
        state["vectors"] = vectors
        index = state["index"]
        ended = vectors["time"][-1] >= stop * (1 - 1e-9)
        if ended or index == len(pauses) - 1 or (judge and judge(vectors)):
            return None
        state["index"] = index + 1
        return [], state["first"] + pauses[index + 1]

    def stalled(index, error):
        # the log's own line stays in the run's log: signoff reads ngspice's words in a
        # command's output as a failed run
        print(f"note: run {name} stalled at {STEP_LADDER[index]} steps a ring cycle "
              f"(see {name}.log); repeated at a finer step", flush=True)
        state.clear()

    deck = partial(loop_deck, setup, channel, after, stop, divider_model, curve)
    rungs = [partial(deck, steps=steps) for steps in STEP_LADDER]
    run = partial(fb.run_paused, saves=deck_saves(deck()), on_pause=on_pause)
    log, attempt = fb.run_rungs(folder, name, rungs, ("timestep too small",), stalled, run)
    if attempt:
        print(f"note: run {name} ran at {STEP_LADDER[attempt]} steps a ring cycle", flush=True)
    if "vectors" not in state:
        raise fb.BenchError(f"run {name} ended before its first compared edge")
    return state["vectors"], state["first"], log


def check_preset(vectors, vtune_value, name, tolerance=0.005):
    """The run must start from the filter's preset: a dropped initial condition fails it."""
    start = float(vectors["v(vtune)"][0])
    if abs(start - vtune_value) > tolerance:
        raise fb.BenchError(f"run {name} started with vtune at {start:.4f} V, not the preset "
                            f"{vtune_value:.4f} V")


def next_divided_edge(vectors, vdd, lead):
    """The first divided edge at least `lead` after the record's end, predicted from the last
    edge, the ratio codes and the ring's period. Also checks that the preset ring divides to
    about the reference period."""
    time = vectors["time"]
    end = time[-1]
    edges = fb.crossings(time, vectors["v(clkdiv)"], vdd / 2, "rise")
    recent = edges[edges > end - 6.5 * T_REF]
    if len(recent) < 6:
        raise fb.BenchError("too few divided edges after power-up: the ring or divider did not start")
    period = (recent[-1] - recent[0]) / (len(recent) - 1)
    print(f"preset check: mean divided period {period * 1e9:.4f} ns after power-up", flush=True)
    # single cycles differ by the modulator's step, so the mean of several is judged
    if abs(period / T_REF - 1) > 0.05:
        raise fb.BenchError(f"the preset ring divides to a {period * 1e9:.3f} ns period, not 4 ns")
    ring = fb.crossings(time, vectors["v(clkout)"], vdd / 2, "rise")
    ring = ring[ring > recent[0]]
    if len(ring) < 20:
        raise fb.BenchError("too few ring edges to predict the next divided edge")
    ring_period = (ring[-1] - ring[0]) / (len(ring) - 1)

    # the code standing just before a divided edge sets the cycle that edge starts
    last = recent[-1]
    following = last + ratios_at_edges(vectors, [last], vdd)[0] * ring_period
    if following - end < lead:
        if end - last < D_DELAY_PS * 1e-12 + 0.2e-9:
            raise fb.BenchError("the next ratio code is not yet on the divider's pins")
        bits = [vectors[f"v(d{bit})"] for bit in range(5)]
        following += lm.sample_code(time, bits, [end], vdd)[0] * ring_period
    return float(following)


def ratios_at_edges(vectors, fb_edges, vdd):
    """Ratio present at each divided edge: the code on the pins just before it."""
    bits = [vectors[f"v(d{bit})"] for bit in range(5)]
    return lm.sample_code(vectors["time"], bits, np.asarray(fb_edges) - 0.2e-9, vdd)


def settle_figures(vectors, channel, vdd):
    """Frequency error and hold of the run's last 90 cycles, on block means of the ring's time
    error. With the scaled modulus no window of whole modulator periods exists, and a plain
    window carries several ppm of the modulator's own wander."""
    time = vectors["time"]
    ref_edges = fb.crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    fb_edges = fb.crossings(time, vectors["v(clkdiv)"], vdd / 2, "rise")
    ref_times, error = lm.pair_edges(ref_edges, fb_edges, T_REF)
    if len(ref_times) < settle.SPAN + 2:
        raise fb.BenchError("too few paired reference and divided edges")
    # a code on the pins sets the cycle its edge starts; the estimator takes the cycle each edge ends
    starting = ratios_at_edges(vectors, ref_times + error, vdd)
    try:
        ring_error = settle.ring_time_error(error[1:], starting[:-1], *channel, t_ref=T_REF)
        figures = settle.block_figures(ring_error, T_REF)
    except settle.SettleError as problem:
        raise fb.BenchError(str(problem)) from problem
    return dict(figures, phase_error_ps=error * 1e12,
                window_start_ns=ref_times[-settle.SPAN] * 1e9)


def count_figures(vectors, vdd, setup, start):
    """Ten reference cycles from lock: the divider's counts and the sign of each correction.
    start is the first divided edge after the pump's release."""
    time = vectors["time"]
    clock_edges = fb.crossings(time, vectors["v(xpll.div_clk)"], vdd / 2, "rise")
    fb_edges = fb.crossings(time, vectors["v(clkdiv)"], vdd / 2, "rise")
    ref_edges = fb.crossings(time, vectors["v(ref)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > start - T_REF / 4]
    ref_edges = ref_edges[ref_edges > start - T_REF / 4]
    counts, inside = lm.cycle_counts(clock_edges, fb_edges)
    ratios = ratios_at_edges(vectors, inside[:-1], vdd)
    if len(counts) < COUNT_CYCLES:
        raise fb.BenchError(f"only {len(counts)} divided cycles in the count run")
    counts, ratios = counts[:COUNT_CYCLES], ratios[:COUNT_CYCLES]
    count_ok = bool(np.all(counts == ratios))

    # pump charge of each cycle from the filter's stored charge, sampled between comparisons
    charge = sum(value * vectors[f"v({node})".lower()] for node, value in setup["filter_caps"])
    ref_times, error = lm.pair_edges(ref_edges, fb_edges, T_REF)
    ref_times, error = ref_times[:COUNT_CYCLES], error[:COUNT_CYCLES]
    samples = np.append(ref_times - T_REF / 2, ref_times[-1] + T_REF / 2)
    charges = lm.net_charges(time, charge, samples)
    # a correction is judged against the locked cycle, where the sink's charge balances the
    # up pulse of t_off
    resolution = 2e-12
    decisive, right = lm.sign_check(error - setup["t_off"], charges, resolution)
    return {
        "count_ok": count_ok,
        "counts": counts,
        "ratios": ratios,
        "decisive": decisive,
        "sign_ok": decisive >= COUNT_CYCLES // 2 and right == decisive,
        "errors_ps": error * 1e12,
        "charges_fc": charges * 1e15,
    }


def power_run(folder, header, netlist_text, params, preset):
    """Supply power of the whole core, in lock at 6.0 GHz with the divider at 24, over whole
    reference cycles after the pump's release."""
    setup = dict(corner_setup(folder, header, netlist_text, params, []), **preset)
    span = (POWER_CYCLES + 2) * T_REF
    vectors, first, _ = run_loop(folder, "power", setup, POWER_CHANNEL, RELEASE_AFTER, [span], False,
                                 shift=-setup["t_off"])
    time = vectors["time"]
    stop = first + span
    window = (time >= stop - POWER_CYCLES * T_REF)
    if time[-1] < stop or np.count_nonzero(window) < 100:
        raise fb.BenchError("the power run ended early")
    energy = np.trapezoid(-vectors["i(vdd)"][window] * params["vdd"], time[window])
    out_edges = fb.crossings(time, vectors["v(clkout)"], params["vdd"] / 2, "rise")
    frequency = lm.output_frequency(out_edges, stop - POWER_CYCLES * T_REF, stop - T_REF / 2)
    print(f"power run: clkout at {frequency / 1e9:.4f} GHz over the measured cycles", flush=True)
    if abs(frequency / 6e9 - 1) > 0.01:
        raise fb.BenchError("the power run is not at 6.0 GHz")
    return energy / (time[window][-1] - time[window][0]) * 1e3


# ---------------------------------------------------------------- main

def corner_setup(folder, header, netlist_text, params, standins, ring_curve=None, pump_unit=IU_NOMINAL):
    cells = folder / "cells.spice"
    cells.write_text(compose_cells(netlist_text, standins, ring_curve=ring_curve))
    blocks = subckt_blocks(netlist_text)
    caps = element_values(blocks["flam_lf"], "C", params["cscale"])
    resistors = element_values(blocks["flam_lf"], "R", params["rscale"])
    # the filter's capacitors to ground, named as the transistor top sees them
    top_nets = {"vctrl": "xpll.vctrl", "vtune": "vtune"}
    filter_caps = []
    for name in ("C1", "C2", "C3"):
        node, ground, value = caps[name]
        if ground != "vss":
            raise fb.BenchError(f"flam_lf's {name} does not return to vss")
        filter_caps.append((top_nets.get(node, f"xpll.xlf.{node}"), value))
    stand_in_params = (f".param cp_unit_up={pump_unit:.5g} cp_unit_dn={pump_unit:.5g}\n"
                       f".param lf_r1={resistors['R1'][2] / params['rscale']:.6g} "
                       f"lf_c1={caps['C1'][2] / params['cscale']:.6g} "
                       f"lf_c2={caps['C2'][2] / params['cscale']:.6g} "
                       f"lf_r3={resistors['R3'][2] / params['rscale']:.6g} "
                       f"lf_c3={caps['C3'][2] / params['cscale']:.6g}")
    return {"header": header, "cells": cells, "params": stand_in_params, "vdd": params["vdd"],
            "filter_caps": filter_caps}


def main(mode):
    header, netlist = fb.corner_files()
    params = fb.corner_params(header.read_text())
    vdd = params["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    netlist_text = netlist.read_text()
    folder = fb.work_folder(mode)
    # The settling run is whole transistors at tt (lock_typical). At the other corners it runs
    # with the ring and divider as behavioural stand-ins fitted to this corner's ring: even from
    # a 0.2 ns step a whole run needs about 1 us to reach 10 ppm (2504 CPU s at ss_cold), past
    # the 30 minutes a corner beyond which lock_corners allows the fit. The count runs are
    # transistors at every corner.
    default = "" if corner == "tt" else "flam_vco,flam_div"
    standins = [name for name in os.environ.get("FLAM_STANDINS", default).split(",") if name]
    if "flam_div" in standins and "flam_vco" not in standins:
        raise fb.BenchError("the divider's stand-in needs the ring's stand-in too")

    # ring: band and vtune for each channel, from this corner's blocks
    ring_cells = folder / "ring_cells.spice"
    ring_cells.write_text(compose_cells(netlist_text, [], ("flam_bias", "flam_pfd", "flam_vco", "flam_buf", "flam_cp")))
    presets = {}
    wanted = {"model": [SETTLE_CHANNEL], "loop": [SETTLE_CHANNEL, *COUNT_CHANNELS],
                "power": [POWER_CHANNEL]}[mode]
    curves = pump_curves(folder, header, ring_cells, vdd)
    sink = pump.measure_sink(folder, header, ring_cells, vdd)
    for channel in dict.fromkeys(wanted):
        target = float(channel_frequency(channel))
        band = choose_band(folder, header, ring_cells, vdd, target)
        curve = tuning_curve(folder, header, ring_cells, vdd, band, target)
        vtune_value, kvco = preset_vtune(band, curve, target)
        currents = pump_currents(curves, vtune_value)
        trim = channels.choose_trim(currents, kvco, float(Fraction(channel[0]) + Fraction(channel[1], channel[2])))
        # the loop locks with ref leading by the sink's charge over the pump's current
        charge, width, _ = sink[trim]
        presets[channel] = dict(band=band, vtune=vtune_value, kvco=kvco, trim=trim, curve=curve,
                                icp=currents[trim], t_off=charge / currents[trim], sink_width=width)
        print(f"channel {channel[0]} {channel[1]}/{channel[2]}: band {band}, vtune {vtune_value:.4f} V, "
              f"Kvco {kvco / 1e9:.3f} GHz per V, trim {trim}, Icp {currents[trim] * 1e6:.2f} uA, "
              f"sink {charge * 1e15:.2f} fC in {width * 1e12:.0f} ps, t_off {charge / currents[trim] * 1e9:.3f} ns",
              flush=True)

    if mode == "power":
        fb.figure("total_mw", power_run(folder, header, netlist_text, params, presets[POWER_CHANNEL]))
        return

    preset = presets[SETTLE_CHANNEL]
    fb.figure("kvco_ghz_per_v", preset["kvco"] / 1e9)
    fb.figure("preset_vtune_v", preset["vtune"])
    fb.figure("preset_band", preset["band"])
    fb.figure("preset_trim", preset["trim"])
    fb.figure("preset_icp_ua", preset["icp"] * 1e6)
    fb.figure("preset_t_off_ns", preset["t_off"] * 1e9)
    if mode == "model":
        return

    # The ten-cycle count runs need only the presets and have a folder of their own. Beside the
    # whole-transistor settling run, the longest of the sign-off, they go on in a second ngspice
    # process (the Makefile leaves a core for it); beside the stand-ins' run they follow it.
    count_folder = folder / "count"
    count_folder.mkdir(exist_ok=True)
    fb.write_spiceinit(count_folder)
    counting = partial(count_runs, count_folder, header, netlist_text, params, presets)
    all_transistors = not standins
    with ThreadPoolExecutor(max_workers=1) as pool:
        beside = pool.submit(counting) if all_transistors else None
        step = STEP_TYPICAL_S if corner == "tt" else STEP_CORNER_S
        figures, held, length, cpu, vectors = settling_run(folder, header, netlist_text, params, preset,
                                                           standins, step)
        count_ok, sign_ok = beside.result() if beside else counting()

    settled = held and locked(figures)
    composition = ("transistors throughout" if all_transistors else "stand-ins for " + " ".join(standins)
                   + " (a whole-transistor run exceeds 30 CPU minutes here)")
    print(f"settling run at {corner}: {composition}; fb {step * 1e9:.2f} ns early against the locked "
          f"phase (ref leading by t_off {preset['t_off'] * 1e9:.3f} ns); "
          f"{length * 1e9:.0f} ns from the first compared edge; lock {'held over two checks' if held else 'not held'}; "
          f"figures on {figures['estimator']} of {figures['block']} cycles over the last {figures['span']} "
          f"from {figures['window_start_ns']:.1f} ns; CPU of the run {cpu:.0f} s", flush=True)
    print("phase error every 10th cycle, ps: " + " ".join(f"{value:.1f}" for value in figures["phase_error_ps"][::10]))
    fb.figure("freq_err_ppm", figures["freq_err_ppm"])
    fb.figure("hold_ps", figures["hold_ps"])
    fb.figure("settled", int(settled))
    fb.figure("transistor_settled", int(settled and all_transistors))
    fb.figure("settle_cpu_s", cpu)
    fb.figure("count_ok", int(count_ok))
    fb.figure("sign_ok", int(sign_ok))
    if corner == "tt" and all_transistors:
        step_response(vectors, netlist_text, params, preset)


def step_response(vectors, netlist_text, params, preset):
    """Row model_match: the model's response to the tt run's phase step against the transistors'.
    A record the model can't take leaves the figure out, so the row fails on its own."""
    vdd = params["vdd"]
    time = vectors["time"]
    ref_times, error = lm.pair_edges(fb.crossings(time, vectors["v(ref)"], vdd / 2, "rise"),
                                     fb.crossings(time, vectors["v(clkdiv)"], vdd / 2, "rise"), T_REF)
    ratios = ratios_at_edges(vectors, ref_times + error, vdd)
    blocks = subckt_blocks(netlist_text)
    resistors = element_values(blocks["flam_lf"], "R", params["rscale"])
    caps = element_values(blocks["flam_lf"], "C", params["cscale"])
    ratio = Fraction(SETTLE_CHANNEL[0]) + Fraction(SETTLE_CHANNEL[1], SETTLE_CHANNEL[2])
    try:
        model_loop = loop_from_presets(ratio, preset["kvco"], preset["icp"], preset["vtune"], resistors, caps,
                                       t_off=preset["t_off"], sink_width=preset["sink_width"])
        fb.figure("step_err_pct", step_error_pct(error, ratios, model_loop))
    except ModelError as error_text:
        print(f"model_match: the model could not take this record ({error_text})", flush=True)


def settling_run(folder, header, netlist_text, params, settle_preset, standins, step):
    """The settling run from the presets, fb `step` early against the locked phase at the first
    compared edge, until two checks show lock or for SETTLE_NS. Returns its figures, whether
    lock was held over two checks, the simulated time from the first compared edge, the run's
    CPU seconds and its vectors."""
    setup = corner_setup(folder, header, netlist_text, params, standins, settle_preset["curve"],
                         settle_preset["icp"] / (8 + settle_preset["trim"]))
    run_setup = dict(setup, **settle_preset)
    divider_model = "flam_div" in standins
    vdd = params["vdd"]
    pauses = list(np.arange(CHECK_FROM_NS, SETTLE_NS + 1, CHECK_EVERY_NS) * 1e-9)
    judge = SettleJudge(SETTLE_CHANNEL, vdd)
    # the reference placed so that fb comes `step` before the locked phase, where ref leads by t_off
    vectors, first, _ = run_loop(folder, "settle", run_setup, SETTLE_CHANNEL, RELEASE_AFTER, pauses,
                                 divider_model, settle_preset["curve"], step - settle_preset["t_off"],
                                 judge)
    cpu = fb.CPU_SECONDS[str(folder / "settle.sp")]
    figures = settle_figures(vectors, SETTLE_CHANNEL, vdd)
    return figures, judge.held, vectors["time"][-1] - first, cpu, vectors


class SettleJudge:
    """The settling run's stop rule: two successive checks, CHECK_EVERY_NS apart, both under
    the limits. A check that can't be measured yet counts as one that failed."""

    def __init__(self, channel, vdd):
        self.channel, self.vdd = channel, vdd
        self.rule = settle.TwoCheckStop(FREQ_LIMIT_PPM, HOLD_LIMIT_PS, CHECK_EVERY_NS * 1e-9)
        self.held = False

    def __call__(self, vectors):
        # pauses fall on a 0.1 ns grid; the run's last point can stop a hair short of it
        now = round(vectors["time"][-1] * 1e10) / 1e10
        try:
            figures = settle_figures(vectors, self.channel, self.vdd)
        except fb.BenchError as error:
            print(f"check at {now * 1e9:.0f} ns: no window yet ({error})", flush=True)
            self.rule.previous = (now, False)
            return False
        self.held = self.rule.check(now, figures)
        print("check at " + self.rule.log_line(now, figures), flush=True)
        return self.held


def locked(figures):
    return figures["freq_err_ppm"] <= FREQ_LIMIT_PPM and figures["hold_ps"] <= HOLD_LIMIT_PS


def count_runs(folder, header, netlist_text, params, presets):
    """Ten cycles from lock on transistors alone at each count channel."""
    vdd = params["vdd"]
    count_ok = sign_ok = True
    setup = corner_setup(folder, header, netlist_text, params, [])
    for channel in COUNT_CHANNELS:
        run_setup = dict(setup, **presets[channel])
        name = f"count_{channel[0]}"
        # started in lock: ref leads the next divided edge by the pump's t_off
        vectors, first, _ = run_loop(folder, name, run_setup, channel, COUNT_RELEASE_AFTER,
                                     [(COUNT_CYCLES + 1.5) * T_REF], False, shift=-run_setup["t_off"])
        figures = count_figures(vectors, vdd, run_setup, first)
        print(f"count run N = {channel[0]}: counts {' '.join(map(str, figures['counts']))}; "
              f"ratios {' '.join(map(str, figures['ratios']))}; "
              f"phase error ps {' '.join(f'{v:.1f}' for v in figures['errors_ps'])}; "
              f"net charge fC {' '.join(f'{v:.2f}' for v in figures['charges_fc'])}", flush=True)
        count_ok &= figures["count_ok"]
        sign_ok &= figures["sign_ok"]
    return count_ok, sign_ok


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop", "power"):
        sys.exit("usage: loop.py model|loop|power")
    try:
        main(sys.argv[1])
    except fb.BenchError as error:
        print(f"{sys.argv[1]} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
