# Flam datasheet (pre-layout, first loop)

Flam makes 4.0 to 6.0 GHz as (N + K/M) x 250 MHz, N = 16 to 24, M = 2 to 2^20, on ASAP7 at
0.7 V. This sheet gives the analog core `flam_pll` as it stands: hand-written transistor
netlists, simulated in ngspice on the schematic (no layout, no extraction). The sign-off rows
and their worst figures over the five corners are in the README's results table, which names
the whole run that made them; what is not met is listed in `signoff/pending`.

## Pins of `flam_pll`

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal, 0.665 to 0.735 V |
| en | in | starts the bias, the pump, the ring and the divider |
| en_pfd | in | releases the phase detector; the sequencer raises it as it closes the loop |
| ref | in | 250 MHz reference, full swing |
| t0 t1 t2 | in | pump trim: Icp = Iu (8 + t), Iu about 4 uA |
| b0 .. b4 | in | ring band, binary |
| cal_lo cal_mid cal_hi | in | filter calibration: vtune driven to 3/10, 1/2 or 7/10 of VDD |
| d0 .. d4 | in | divider ratio 13 to 28, from the modulator, changed 0.3 to 1.0 ns after clkdiv rises |
| clkout | out | 4.0 to 6.0 GHz output, drives 10 fF |
| clkdiv | out | divided clock, about 250 MHz in lock, clocks the logic |
| vtune | out | the ring's control voltage, for the window comparators |

## Figures of the blocks at tt

Each figure below is from a `signoff sim signoff/flam.toml BENCH --corner tt` run on the
schematic transistors, made on 2026-12-22 while designing; the README's table holds the figures of
the last whole sign-off run at every corner.

| block | figure | value | run |
|---|---|---|---|
| ring | range over the 32 bands, vtune 0.2 to 0.5 V | 2.34 to 9.37 GHz | vco bench |
| ring | least overlap of neighbouring bands | 48.2 % | vco bench |
| ring | gain at 5.08 GHz (band 22, vtune 0.307 V) | 2.55 GHz/V | loop bench, presets |
| pump | Icp at trim 4, vctrl 0.35 V | 47.4 uA up, 47.4 uA down | pump bench |
| pump | up/dn mismatch, 0.2 to 0.45 V, every trim | 0.17 % (0.63 % at 0.5 V) | pump bench |
| pump | up/dn mismatch, 20 seeds of 15 mV offsets | 26.3 % worst, 10.7 % rms | pump_mc bench |
| PFD | least up or down pulse in lock | 55 ps | pump bench |
| divider | ratio errors, every ratio 13 to 28 | 0 of 32 checked | div bench |
| divider | clock to output | 32 ps | div bench |
| core | supply power in lock at 6.0 GHz (N = 24) | 0.84 mW | power bench |

## Closed loop

The loop bench presets the band, vtune and trim from this corner's ring and pump and powers the
core up from zero with the phase detector held and the reference still. After 60 ns it pauses,
places the reference a quarter period late against the next divided edge and releases the
detector half a period before that edge. The run goes on at 50 steps a ring cycle, with the
modulator in Icarus through ngspice's d_cosim bridge, and from 460 ns after the first compared
edge it pauses every 40 ns to measure its window. It stops once the window shows lock (at most
10 ppm and 2 ps of hold), or after 1.6 us. At tt every block is transistors; at the other
corners the ring and divider are behavioural stand-ins fitted to that corner's ring. Each run's
log names its composition, its length and its CPU time.

In the last whole sign-off run (fresh clone, 2026-12-22, commit b732e25) the settling run at tt,
whole transistors, stopped 1220 ns after its first compared edge at 8.38 ppm from the channel's
frequency over 90 reference cycles, with 0.91 ps of hold, after 3209 CPU seconds. With the
fitted ring and divider ss_cold, ss_hot and ff_hot reached 9.06, 9.40 and 6.92 ppm; ff_cold
stalled (see `signoff/pending`). The ten-cycle counts on transistors at N = 20 and N = 16
matched their ratios at tt, ss_cold, ss_hot and ff_hot. The plot below is that tt run
(transistors, drawn by `scripts/plot_lock.py`).

![lock transient at tt](plots/lock_typical.png)

![ring tuning curves at tt](plots/tuning_typical.png)

Random jitter, phase noise and fractional spurs are not estimated yet: the phase-domain model
that will take the blocks' sensitivities and device noise is not built (see `signoff/pending`).
