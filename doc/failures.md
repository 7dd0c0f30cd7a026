# Design failures

Each entry is a failure met while building the first loop, with its cause and the fix that went
in. Figures are schematic-level transistor runs in ngspice unless the entry says otherwise.

## Bias (flam_bias)

- **vmid could not stand across the sink resistor.** The pump's and ring's diode inputs sit as low
  as 0.205 V at ss_cold, below vmid. Each sink now forces VDD/7 across 2R/7, which gives the same
  vmid/R current.
- **Sink amplifiers' first stage in triode at ss_hot**, leaving the currents 2.8 to 3.4 % low. Fixed
  with slvt loads and a second gain stage.
- **The supply ramp started the beta multiplier by itself**, so the start-up device was never
  exercised. A 20 fF capacitor from pbias to vdd now holds the multiplier off through the ramp.
- **A right-half-plane zero left 51 degrees of margin** in the sink amplifiers. A 30 kOhm nulling
  resistor brings it to 82 degrees or more at every corner.
- **A pull-up disable drew 29 to 62 uA with en low**, backwards through the input pair. Replaced by
  an inverter with NMOS pull-downs.
- **Open: the ring sink moves the ring's frequency by 17.8 % (one sigma) under 15 mV device
  offsets**, because only 0.1 V stands across its resistor, and with some draws the ring sink
  oscillates with a period of about 175 ns. Three of 20 mismatch seeds at ss_cold and ss_hot then
  can't reach 6 GHz, and one at ss_cold and ff_cold never settles, so the duty-cycle bench counts
  16 to 19 samples (row duty_samples, listed in signoff/pending).

## Loop filter (flam_lf)

- **Two bias resistors fed from cal lines** let the idle line take most of the current. One resistor
  from the run line with a shunt gated by cal_lo replaced them.
- **Calibration hand-over glitches** took vtune to 0.65 V and to 0.055 V. Fixed with stronger
  pull-ups and pull-down, a CMOS inverse of cal_lo and a wider drive device.
- **Open: cal_lo settles 1.41 mV below vlo at ss_hot** (budget 1 mV) and takes 20.7 ns at ss_cold
  (budget 20 ns). The lower buffer's offset moves about 1.3 mV from tt to hot. The filter's own
  deck also fails its operating point at the cold corners with every cal line low; the cause is
  not found yet. Neither is a sign-off row yet; both are listed in signoff/pending.

## Ring and buffers (flam_vco, flam_buf)

- **Operating point NaN at ss_cold.** An off bank capacitor's plate had no DC path. Each plate now
  has 2 MOhm to vss.
- **"Timestep too small" in 13 of 16 runs.** The dummy buffer's output, with only wire load,
  overshot the rail, and the kit's gate-current model then failed to converge. 2 fF at each
  buffer output stands for the output pair's drain junctions, which the kit's models lack.
- **Mismatch moved the ring's frequency by 26.6 %** through weak-inversion mirrors. Source
  degeneration and slvt mirrors bring the ring's own share to 7.6 %.
- **Nominal duty cycle 48.9 %**: the output inverter rose slower than it fell. The output PMOS is
  now 14 fins.
- **Open: the ring's range is about 4:1** (2.3 to 9.4 GHz at tt, up to 12.6 GHz at ff), far wider
  than the 3.7 to 6.5 GHz plan, so the divider would have to count up to 13.9 GHz for the
  div_headroom row. Listed in signoff/pending.

## Divider (flam_div)

- **The extension bit fed straight into cell 3's modulus OR** ended a four-cell cycle early when
  d4 fell mid-cycle, and a free-running cell 4 started the next long cycle at a random phase
  (found in a logic-level model before transistors). d4 now goes through its own latch, loaded
  once a cycle while cell 2's modulus output is high, and while it holds 0 cell 4's modulus
  output is forced high, so cell 4 waits in the state a four-cell cycle starts from.
- **Odd ratios counted one short**: cell 1 never swallowed. In its TSPC stacks the clock device sat
  at the rail, so charge from the stack reached the output (0.41 V) when sw fell just after clk
  rose. The clock device now sits next to the output in every p stack of cell 1.
- **Random "timestep too small" stops in the divider bench.** The default charge tolerance is above
  every node charge on this kit, and a 200 Ohm source straight into a gate made a sub-picosecond
  node. The divider bench sets chgtol to 1e-18 and drives the clock through flam_buf's coupling
  capacitor.
- **The bench's Verilog stimulus advanced two ratios per output edge**, because the bridge passes
  through an unknown level and both 0 to x and x to 1 are rising edges. The bench now drives d from
  PWL levels through kit inverters, timed from a settle run at the same corner.
- **Open: 173 devices against an aim of 120**, which sets much of the loop run's time.

## Modulator (flam_mash)

- **The first quantizer missed 1.25 ns by 280 ps** as an add followed by a subtract. Both sums are
  now formed side by side, and every adder is a written-out Kogge-Stone tree, because the stock
  flow maps a plain + to a ripple chain.

## Loop decks

- **The modulator's output stayed unknown in the loop deck.** Ngspice's Icarus bridge starts its
  inputs at 0 and passes only changes, so a reset held high from t = 0 never reached the
  modulator. The loop's logic module now resets and applies its setting itself in the first
  0.4 ns, with a burst of clocks, before any divided edge.
- **The ratio bits came out reversed.** The bridge lists a vector's bits most significant first.
  The deck's bridge lines follow that order.
- **Two Icarus engines in one deck** failed ("this VVP simulation has already run"). The modulator
  and the behavioural divider share one logic module.
- **The whole core had no operating point.** The divider's latch chain has none with its clock
  stopped, so every homotopy failed. The loop decks ramp the supply from zero in 0.5 ns.
- **A charge tolerance of 1e-18 made the loop five times slower** (20 ns took 57 s against 11 s).
  The loop decks keep the default and rely on the step limit of 50 points a ring cycle.
- **The first ten-cycle runs showed every cycle's net pump charge positive**, even where a 245 ps
  down pulse faced a 55 ps up pulse. The pump had been enabled with the phase detector, two
  nanoseconds before the first comparison, and its internal nodes were still settling: the
  offset fell from +3.4 fC a cycle to zero over about 40 ns. As in the plan's start-up, the pump
  now starts with the bias and only the phase detector is enabled when the loop closes.
- **A frequency error over any 50 to 200 reference cycles read up to 40 ppm in a locked
  behavioural loop.** The modulator's output at N = 20, K/M = 1/3 repeats every 9 cycles for long
  stretches, and the ring follows that pattern by about 5 ps. The figure is now taken over whole
  repetitions of the ratio sequence that the run itself records (see the loop bench).
