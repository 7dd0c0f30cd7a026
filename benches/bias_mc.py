#!/usr/bin/env python3
"""The bias's two sink currents over fixed-seed threshold offsets, each into a copy of its load."""

import sys

import numpy as np

import flam_bench as fb

SEEDS = range(1, 21)
SIGMA_V = 0.015

STOP_S = 600e-9
# At the cold corners the kit's gate-current model can stall the step on en during the enable
# edge, and with enable low the amplifier's idle nodes are held by femtoamps only, so the
# operating point can fail. A stalled run is repeated with a finer step limit, then with a
# 1 pS shunt on every node; the log names each such run.
RUNGS = ((0.5e-9, ""), (0.1e-9, ""), (0.5e-9, "rshunt=1e12"), (0.05e-9, "rshunt=1e12"))
TROUBLE = ("timestep too small", "op failed", "could not be simulated")
# the last third of the record must hold each current within 1 % peak to peak
WINDOW_S = 200e-9
SETTLED_TOLERANCE = 0.01


def deck(header, cells, data, stop, step, options):
    """Enable steps up from the off state; each sink works into a copy of its real input."""
    return f"""* bias sinks from enable
.include {header}
.include {cells}
.func jarea(fins) {{fins*27e-9*37e-9}}
.func jperim(fins) {{fins*27e-9+2*37e-9}}
Vsupply vdd 0 {{vdd}}
Venable enable_source 0 pwl(0 0 5n 0 7n {{vdd}})
Renable enable_source en 1k
Cw_en en 0 {{cwire}}
Xbias vdd 0 en iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias

* the pump's input diode, two slvt fins stacked
Vpump vdd pump_source 0
Npump_s pump_mid iu_cp pump_source vdd pmos_slvt nfin=1 adej={{jarea(1)}} asej={{jarea(1)}} pdej={{jperim(1)}} psej={{jperim(1)}}
Npump_d iu_cp iu_cp pump_mid vdd pmos_slvt nfin=1 adej={{jarea(1)}} asej={{jarea(1)}} pdej={{jperim(1)}} psej={{jperim(1)}}
Cw_pump_mid pump_mid 0 {{cwire}}
Cw_iu_cp iu_cp 0 {{cwire}}

* the ring's input: 10 kOhm and eight slvt fins stacked
Vring vdd ring_source 0
Rring ring_source ring_src {{10k*rscale}}
Nring_top ring_mid iu_ring ring_src vdd pmos_slvt nfin=8 adej={{jarea(8)}} asej={{jarea(8)}} pdej={{jperim(8)}} psej={{jperim(8)}}
Nring_bot iu_ring iu_ring ring_mid vdd pmos_slvt nfin=8 adej={{jarea(8)}} asej={{jarea(8)}} pdej={{jperim(8)}} psej={{jperim(8)}}
Cw_ring_src ring_src 0 {{cwire}}
Cw_ring_mid ring_mid 0 {{cwire}}
Cw_iu_ring iu_ring 0 {{cwire}}

.options method=trap chgtol=1e-18 {options}
.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {data} i(vpump) i(vring)
echo {fb.DONE_MARK}
.endc
.end
"""


def spread_pct(currents, nominal):
    """Worst |I / nominal - 1| over the samples, in %."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0:
        raise fb.BenchError("no samples to take a spread from")
    if not np.all(np.isfinite(currents)) or not np.isfinite(nominal) or nominal <= 0:
        raise fb.BenchError("a current is not a positive finite number")
    return float(100 * np.max(np.abs(currents / nominal - 1)))


def is_settled(time, current, window, tolerance):
    """True when the current over the record's last `window` seconds stays within
    `tolerance` of its mean, peak to peak."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise fb.BenchError("time and current differ in length or are too short")
    if not np.all(np.isfinite(current)):
        raise fb.BenchError("the current holds a value that is not a number")
    if time[-1] - time[0] < 2 * window:
        raise fb.BenchError("the record is shorter than twice the settling window")
    tail = current[time >= time[-1] - window]
    if tail.size < 10:
        raise fb.BenchError("fewer than ten points in the settling window")
    mean = np.mean(tail)
    if mean <= 0:
        return False
    return bool((np.max(tail) - np.min(tail)) / mean <= tolerance)


def run_sample(folder, header, cells_text, name):
    """Time and the pump's and ring's sink currents from enable, for one set of cells."""
    cells = folder / f"{name}_cells.sp"
    cells.write_text(cells_text)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    rungs = [lambda step=step, options=options: deck(header, cells.name, data.name, STOP_S,
                                                     step, options)
             for step, options in RUNGS]
    fb.run_rungs(folder, name, rungs, TROUBLE,
                 stalled=lambda index, error: print(
                     f"{name}: stalled with a {RUNGS[index][0]:.3g} s step limit"
                     f" {RUNGS[index][1] or 'and no shunt'}, run again", flush=True))
    time, (pump, ring) = fb.read_wrdata(data, 2)
    data.unlink()
    if time[-1] < 0.999 * STOP_S:
        raise fb.BenchError(f"{name}: the run ended at {time[-1]:.4g} s")
    return time, pump, ring


def main():
    header, netlist = fb.corner_files()
    bias = fb.subcircuits(netlist.read_text(), ["flam_bias"])["flam_bias"]
    folder = fb.work_folder("bias_mc").resolve()

    time, pump, ring = run_sample(folder, header.resolve(), "\n".join(bias) + "\n", "nominal")
    if not (is_settled(time, pump, WINDOW_S, SETTLED_TOLERANCE)
            and is_settled(time, ring, WINDOW_S, SETTLED_TOLERANCE)):
        raise fb.BenchError("the bias without offsets does not settle")
    pump_nominal, ring_nominal = pump[-1], ring[-1]
    print(f"nominal: pump {1e6 * pump_nominal:.4f} uA, ring {1e6 * ring_nominal:.4f} uA",
          flush=True)

    drawn = []
    pump_values = []
    ring_values = []
    settled = 0
    for seed in SEEDS:
        generator = np.random.default_rng(seed)
        lines, offsets = fb.with_offsets(bias, lambda: float(generator.normal(0.0, SIGMA_V)))
        drawn += offsets
        time, pump, ring = run_sample(folder, header.resolve(), "\n".join(lines) + "\n",
                                      f"seed{seed}")
        steady = (is_settled(time, pump, WINDOW_S, SETTLED_TOLERANCE)
                  and is_settled(time, ring, WINDOW_S, SETTLED_TOLERANCE))
        settled += steady
        pump_values.append(pump[-1])
        ring_values.append(ring[-1])
        print(f"seed {seed}: pump {100 * (pump[-1] / pump_nominal - 1):+.2f} %,"
              f" ring {100 * (ring[-1] / ring_nominal - 1):+.2f} %,"
              f" {'settled' if steady else 'not settled'}", flush=True)

    fb.figure("iu_spread_pct", spread_pct(pump_values, pump_nominal))
    fb.figure("ring_spread_pct", spread_pct(ring_values, ring_nominal))
    fb.figure("settled", settled)
    fb.figure("samples", len(pump_values))
    fb.figure("vt_sigma_mv", 1e3 * float(np.std(drawn)))
    print(f"cpu: {sum(fb.CPU_SECONDS.values()):.1f} s in ngspice", flush=True)


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"bias_mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
