# Flam datasheet (pre-layout)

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
| en_pfd | in | closes the loop: releases the phase detector, enables the pump's offset sink and opens the bypass of the ring's fixed-current filter; the sequencer raises it as it closes the loop |
| ref | in | 250 MHz reference, full swing |
| t0 t1 t2 | in | pump trim: Icp = Iu (8 + t), Iu about 4 uA |
| b0 .. b4 | in | ring band, binary |
| cal_lo cal_mid cal_hi | in | filter calibration: vtune driven to 3/10, 1/2 or 7/10 of VDD |
| d0 .. d4 | in | divider ratio 13 to 28, from the modulator, changed 0.3 to 1.0 ns after clkdiv rises |
| clkout | out | 4.0 to 6.0 GHz output, drives 10 fF |
| clkdiv | out | divided clock, about 250 MHz in lock, clocks the logic |
| vtune | out | the ring's control voltage, for the window comparators |

## Figures of the blocks at tt

Each figure below is from the whole sign-off run of commit 2738b5c (fresh clone, 2026-12-23) on
the schematic transistors at tt. The README's table holds that run's worst figures over every
corner.

| block | figure | value | run |
|---|---|---|---|
| ring | range over the 32 bands, vtune 0.2 to 0.5 V | 2.37 to 9.02 GHz | vco bench |
| ring | least overlap of neighbouring bands | 47.1 % | vco bench |
| ring | gain at 5.08 GHz (band 22, vtune 0.326 V) | 2.39 GHz/V | loop bench, presets |
| pump | Icp at trim 4, vctrl 0.35 V | 47.3 uA up, 47.3 uA down | pump bench |
| pump | up/dn mismatch, 0.2 to 0.45 V, every trim | 0.16 % (0.63 % at 0.5 V) | pump bench |
| pump | up/dn mismatch, 20 seeds of 15 mV offsets | 19.3 % worst, 10.4 % rms | pump_mc bench |
| pump | Icp spread over the same seeds | 31.5 % | pump_mc bench |
| pump | lead t_off set by the offset sink, every trim, no offsets | 0.84 to 0.87 ns | pump bench (pump_sink since) |
| pump | lead t_off over the 20 seeds | 0.73 to 1.05 ns | pump_mc bench |
| PFD | least up or down pulse in lock | 57 ps | pump bench |
| divider | ratio errors, every ratio 13 to 28, at 1.1 and 1.25 times the fastest band | 0 | div bench |
| divider | clock to output | 37 ps | div bench |
| core | supply power in lock at 6.0 GHz (N = 24) | 1.33 mW | power bench |
| filter | slowest calibration settling to 1 mV | 12.6 ns | lf bench |

## Closed loop

The loop bench presets the band, vtune and trim from this corner's ring and pump, and takes the
lead t_off that the pump's offset sink sets from the sink's measured charge over the preset's
pump current. It powers the core up from zero with the phase detector held and the reference
still. After 200 ns, once the ring's filtered fixed current has settled, it pauses, places the
reference so that the divided edge comes 0.25 ns early against the locked phase at tt (0.2 ns at
the other corners), and releases the detector, the pump's sink and the ring's filter (en_pfd)
half a period before that edge. The run goes on at 50 steps a ring cycle, with the modulator in
Icarus through ngspice's d_cosim bridge, and pauses every 40 ns from 580 ns after the first
compared edge. Each check judges the frequency and hold on block means of the ring's time error:
the modulator's own phase is taken off each divided edge, and the last and first 30-cycle means
of the last 90 cycles give the frequency error and the largest step between means gives the hold.
The run stops once two checks in a row show at most 10 ppm and 2 ps, or after 1.62 us. At tt
every block is transistors; at the other corners the ring and divider are behavioural stand-ins
fitted to that corner's ring. Each run's log names its composition, its length and its CPU time.

In the whole sign-off run of commit 2738b5c (fresh clone, 2026-12-23) the settling run at tt,
whole transistors with the offset sink, stopped 820 ns after its first compared edge at 7.02 ppm
from the channel's frequency, with 1.22 ps of hold, after 3108 CPU seconds. With the fitted ring
and divider ss_cold, ss_hot, ff_hot and ff_cold reached 7.35, 9.19, 6.64 and 6.14 ppm. The
ten-cycle counts on transistors at N = 20 and N = 16 matched their ratios at every corner. The
sign test misses at every corner but ff_hot, because the cycle nearest the locked phase carries
the wrong sign (see `signoff/pending`). The plot below is that tt settling run (transistors, drawn
by `scripts/plot_lock.py`); the reference leads the divided clock by about t_off in lock.

![lock transient at tt](plots/lock_typical.png)

![ring tuning curves at tt](plots/tuning_typical.png)

## Loop dynamics, spurs and jitter (model)

The phase-domain model in `model/` takes this corner's ring, pump, detector and filter from
transistor runs made by the `model` bench, and then works out the loop over every channel from
4.0 to 6.0 GHz after the trim. The bandwidth and phase-margin figures are the worst-case product
of DR-19 at the pump's worst offset seed (pump_mc at tt: 31.51 % Icp spread, 19.33 % up/dn
mismatch), which the model applies at every corner; the nominal columns are the same channels
without offsets. The spur figure is the largest line over small, large and prime moduli and
near-integer channels, from cycle-by-cycle records of 2^18 and 2^19 reference cycles, and the
reference line from the charge waveform within a cycle. The jitter figure is an estimate from
sensitivities and device noise: the ring's impulse sensitivity with its devices' noise, the
bias lines into the ring, the pump's gated noise, the filter's resistors and the modulator's
folded floor, integrated through the closed loop. The detector, divider and buffers are not in
it, and the reference is taken as ideal. Lock is the transient from enable with `flam_ctrl` in
Verilator around the event-driven model.

The figures below are from the model bench in the whole sign-off run of commit 2738b5c (fresh
clone, 2026-12-23).

| corner | bandwidth at the worst seed (MHz) | phase margin (deg) | bandwidth, no offsets (MHz) | spur (dBc) | jitter estimate (ps) | lock (us) | divider headroom (%) |
|---|---|---|---|---|---|---|---|
| tt | 2.54 to 5.31 | 58.8 | 3.61 to 4.13 | -63.1 | 6.03 | 4.48 | 25 |
| ss_hot | 2.31 to 4.90 | 56.2 | 3.29 to 3.83 | -68.2 | 5.12 | 8.00 | 25 |
| ss_cold | 2.88 to 5.93 | 51.7 | 4.08 to 4.67 | -64.3 | 6.75 | 4.92 | 25 |
| ff_hot | 2.29 to 4.89 | 60.2 | 3.22 to 3.79 | -59.0 | 6.01 | 4.00 | 25 |
| ff_cold | 2.83 to 5.33 | 61.5 | 4.01 to 4.13 | -55.7 | 6.43 | 4.16 | 25 |

Without offsets every corner keeps the bandwidth within 3.22 to 4.67 MHz, so the bandwidth and
margin misses come from the pump's current spread under offsets (listed in `signoff/pending`),
not from the filter. At ss_hot the largest trim barely reaches the design gain. Calibration
fails for the 6 GHz channel at band 30, trim 7, so the lock run reaches its 8 us end, and it can
fail for channels from 4.0 GHz up as well when the trim's two counts fall one count low. At tt
the ring gives 4.70 ps of the jitter estimate, the bias lines 2.60, the modulator 2.28, the pump
1.31 and the filter 0.73. The plot shows the sources at tt.

![phase noise by source at tt (model estimate)](plots/phase_noise_typical.png)

On the 0.25 ns phase step at tt, the model's response differs from the whole-transistor run by
20.58 % rms over 0.6 us (row model_match, limit 20 %).

## Control logic

`flam_ctrl` runs start-up on the reference, band search, pump trim, lock detection and the band
step on the divided clock, and takes its setting through an APB port. Its registers, sequences
and the cases of its self-checking bench are in `logic.md`. On the plant of that bench, lock was
flagged 4.16 us after enable; band search takes 368 reference cycles with the sixth count and the
trim 360, longer than the plan's 312 and 328.
