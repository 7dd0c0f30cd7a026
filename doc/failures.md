# Design failures

Each entry is a failure met while building the loop, with its cause and the fix that went in.
Figures are schematic-level transistor runs in ngspice unless the entry says otherwise. Entries
marked "earlier branch" were met on side branches that never landed; their designs were rebuilt
on main afterwards, as the unmarked entries describe, and the marked ones are kept for what they
taught.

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
- **The ring sink moved the ring's frequency by 17.8 % (one sigma) under 15 mV device
  offsets**, because only 0.1 V stood across its resistor, and with some draws the ring sink
  oscillated with a period of about 175 ns; the duty-cycle bench counted 16 to 19 samples. The
  rebuild below replaced that bias.

- **The bias was rebuilt for offsets** (58 devices): one two-stage amplifier holds the mean of
  both sinks' sense nodes at vlo (0.2 V) through 200 kOhm, the pump's and the ring's sinks share
  one gate on degenerated lvt units, and the input pair has 12 units a side. Over 20 seeds of
  15 mV it holds the pump's current within 10.66 % and the ring's within 8.27 % at every corner
  (bias_mc bench, worst at ss_cold), where the first cut moved them by up to 65 %. An earlier
  version of 186 devices made every deck about 2.6 times slower, so the device count was kept low.
- **The sink amplifier oscillated at tt** (sink gate swinging 0.30 to 0.54 V). The second stage's
  degeneration cut its gm about 3.4 times, so a 30 kOhm nulling resistor left a right-half-plane
  zero near 30 MHz. 1 pF across the degeneration, so the full gm acts above 2 MHz, and 150 fF
  with 100 kOhm fixed it.
- **The multiplier started by itself through leakage**, which hid the start-up fault: without the
  start-up device it started in 159 ns at ss_hot. A 200 kOhm bleeder on nbias, switched by the
  start node, holds it off.
- **The start node stuck at 0.3 V for a weak-multiplier seed at ss_cold** with a 2-fin sense
  device; an 8-fin lvt one leaked enough at ff_hot to start the multiplier alone. The sense device
  is 8 rvt fins.
- **At ratio 64 with rvt PMOS on 100 kOhm one seed at ss_cold ran the multiplier at about a third
  of its current**, and the sink gate slewed for about 500 ns. Ratio 128 with lvt PMOS on
  120 kOhm fixed it.
- **The offset bench stalled on the enable edge at the cold corners.** It uses chgtol 1e-18 and a
  2 ns edge, then reruns with a finer step and then a 1 pS node shunt, and logs each rerun.

## Phase detector and pump (flam_pfd, flam_cp)

- **No operating point at the cold corners with a trim group off.** Stacks turned off by their
  gates left their middle nodes with no DC path. A group that is off now keeps its stacks biased
  and holds its switch open, so those nodes stay tied to vctrl.
- **The replica amplifier rang at about 20 MHz** with a Miller capacitor alone. A 40 kOhm
  resistor in series moves the zero into the left half plane.
- **Through that resistor the replica loop oscillated near 5 GHz** in some offset samples at
  ff_cold. 50 fF on vrep stops it.
- **Stalled steps in the pump's DC runs.** The kit's devices stall the step at some switch edges,
  and at the cold corners the idle switches' sources sit between two devices that are off. The
  pump bench tries a ladder of step limits, then a 10 pS and a 100 pS node shunt, and its log
  names every run that needed one (the shunt's current is part of that run's leakage reading).
- **Open: up/dn mismatch under the specification's 15 mV device offsets** is far above the plan's
  3 % budget: 19.33 % worst over 20 seeds at tt with the rebuilt bias (pump_mc, listed under
  pump_mismatch_sampled). The offset sink below makes it a static phase instead of a spur.
- **Open: the pump's current spreads by 31.51 % over the seeds** (pump_mc at tt), of which the
  bias gives at most 10.66 %; the single-unit input diode and its copy into the dn reference give
  the rest, which the trim can't see, so the bandwidth rows miss at the worst seed.

- **The offset sink went in** (flam_pfd 64 devices, flam_cp 181): an RC slow node and a NAND make
  an 873 ps pulse after each reference edge, and a copy of the up array and its trim bits sets one
  nmos device between pulses, held at vctrl by a small amplifier; during the pulse the device's
  gate holds on 60 fF and it takes that current from vctrl while close is high. t_off is 0.80 to
  0.90 ns over the trims at 0.2 and 0.49 V at tt, ss_hot and ff_cold (pump bench, dev runs), and
  0.73 to 1.05 ns over 20 offset seeds at tt (pump_mc).
- **The first copier delivered about 0.8 of Icp at 0.2 V**: it sampled as a diode, so the copy's
  drains sat at the device's gate voltage (0.31 V) while the up array's sat at vctrl, and the
  ratio moved with vctrl. The amplifier that holds the copy's drains at vctrl, and equal switches
  in the copy path and the vctrl path, fixed it.
- **Leakage with the pump disabled** reached 8.73 nA at ss_hot with lvt sink switches and the
  device's gate floating, and 13.0 nA with the gate grounded. rvt switches and a pmos that holds
  the device on while disabled give 7.66 nA.
- **Junction areas pushed the PFD's least pulse to 92.2 ps at ss_hot** (limit 80). A resized reset
  path (3-fin arm clear, 4-fin set, 3-fin reset NAND, 27 kOhm) gives 76.6 ps at ss_hot and 43.8 ps
  at ff_cold.
- **One DC deck a seed stalled** at every step limit from 5 ns to 200 ps, at a reference edge or a
  trim change, so the mismatch bench keeps one DC deck a trim; with the rebuilt bias some seeds
  still need the 100 pS node shunt rung, and the bench takes about 35 CPU minutes at tt.
- **Faster DC ramps cost accuracy**: 0.25 us ramps moved the mismatch by 0.3 % at tt because the
  replica loop lags, so the ramps stay at 1 us.
- **The model's static phase was not found with the largest t_off**: its search stopped a pulse
  width short of half a period, which with the transistor sink's 0.87 ns pulse excluded 1.2 ns.
  It now stops only the reset pulse short.

- (earlier branch) **The first offset sink made the loop deck 41 % slower** (278 pump and 82 PFD
  devices, a mirror of copied up units into an nmos diode); a cost probe showed that junction
  areas alone on the old PFD and pump already took 593 of the 590 CPU seconds allowed for 200 ns
  of the tt settling deck. That is why the sink was rebuilt as a current copier.
- (earlier branch) **t_off moved with the trim and vctrl at ss_hot**: at 0.2 V it fell 20 % from
  trim 0 to 7 until the copy's fixed units had the up array's base switch and a 16-fin feed.
- (earlier branch) **The sign test failed at tt with the sink**: t_off from one cycle with the
  reference and the divided edge together came out about 23 ps short. The loop bench now takes
  t_off from the pump's measured sink charge over the preset's pump current.

- (not taken) **Four-unit copy and dn reference cut the pump's current spread too little.** The
  pump's current moves by 31.5 % over 20 offset seeds at tt. Copying the input diode into four
  2-stacks and building the dn reference from four 3-stack units (15 more devices in flam_cp)
  took the spread to 25.1 % and the worst up/dn mismatch from 19.3 to 16.6 % (pump_mc, a dev run
  on the withdrawn rework's benches), with every pump row still met at tt, ss_cold and ff_hot.
  The pump's own share stayed near 31 %, since the input diode is still one stack and the up side
  follows through the replica and its amplifier. One device at a time at +15 mV moved Icp by 4 to
  8 % for the diode and its copy and 2 to 6 % for the reference stack, about 1 % for a replica
  unit and 0.1 to 0.2 % for the amplifier's inputs. Four diode stacks at a quarter of the density
  lifted the pin to 0.39 V and starved the amplifier's tails, and a follower-driven degenerated
  diode left the diode near triode with Icp 13 % off. First attempt at DR-32.

- (not taken) **The trim could not reach the top bands at ss_hot.** With Icp = Iu (8 + t) and one
  count of error taken as margin, the model bench's ring runs put the largest trim 5.52 % short
  at ss_hot (band 29 at 5.85 GHz needs 15.88 units), while at ff_cold the smallest trim may have
  at most 8.43 units (band 8 at 4.35 GHz). With whole units and three bits, only groups of 1, 2
  and 5 over 8 fixed units (8 to 16 units) reach both ends with every gain within 1/12 of a
  trim; 9 to 16 and 9 to 17 fall 6.8 % short at ff_cold. Built on the withdrawn rework's benches
  (flam_cp's top group at 5 units, flam_seq's unit table, the model picking the trim by the
  sequencer's rule and printing the least margin of both ends), the reach read 0.78 % at ss_hot
  and 5.07 % at ff_cold, 28 to 32 % elsewhere, and lock_time and lock_freq were met at all five
  corners (4.00 to 4.92 us, 8.14 to 9.84 ppm; model bench dev runs, the lock rows only), with
  the pump's rows and the logic bench's 31 cases met at tt. The price is a gap from 11 to 13
  units at the design point, so the widest miss grows from 5.9 to 8.3 %, which widens the
  bandwidth spread. It did not land with the rework. First attempt at DR-33.

- **Open: calibration at ss_hot can fail from 4.0 GHz up, not only at 6 GHz.** With the ring's
  own gain at ss_hot, the count spread between vlo and vhi (160 reference cycles at ratio 13) at
  4 and 5 GHz is only a fraction of a count above the least that trim 7 accepts, and the logic
  counts whole divided edges, so those channels pass or fail on how the two counts fall.
  Calibration was seen to end FAILED, loop open at vmid, at 16 + 0, 16 + 1/1001, 20 + 0 and
  20 + 1/1000 as well as at 6 GHz; the model bench's runs at 16 + 1/1000 and 20 + 1/1000 count
  on the passing side. The documents had named the 6 GHz channel alone. No fix yet: it is the
  trim's reach (DR-33, pending trim_reach).

## Loop filter (flam_lf)

- **Two bias resistors fed from cal lines** let the idle line take most of the current. One resistor
  from the run line with a shunt gated by cal_lo replaced them.
- **Calibration hand-over glitches** took vtune to 0.65 V and to 0.055 V. Fixed with stronger
  pull-ups and pull-down, a CMOS inverse of cal_lo and a wider drive device.
- **No operating point at ss_cold and ff_cold in the filter's deck.** While the lower buffer is off,
  its tail and diode nodes sat between switched-off devices, held only by femtoamps at -40 C, and
  the solve ran to NaN (ngspice named vhi only as the first node of its list). Every idle
  amplifier node is now tied to a rail.
- **cal_lo settled 1.41 mV below vlo at ss_hot.** With rvt loads the lower buffer's input pair kept
  about 55 mV and a gain of about 2. lvt loads and drive, and an 18-fin drive, give a gain of about
  7.5; the worst error is now 0.33 mV and the slowest settling 19.14 ns (ss_cold).

- **The filter bench's deck stalled at its first cal edge with the rebuilt bias** ("timestep too
  small" at the cal driver's bare input node, 1 kOhm into two kit gates). The drivers' local nets
  now carry their wire load, as every other local net does.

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
- **Junction areas slowed the fastest band by 10 to 12 %**, to 6.13 GHz at ss_cold against the
  plan's 6.5 GHz top. The ring's fixed load went from 20.4 to 17 fF, which gives 6.62 GHz. The
  buffers' 2 fF output stand-in went, since the devices now carry their own junctions.
- **The ring's range is about 4:1** (2.36 to 9.01 GHz at tt, up to 12.3 GHz at ff_hot), wider than
  the 3.7 to 6.5 GHz plan. The divider counts every ratio at 1.25 times the fastest band, so this
  costs simulation time and power, not function.

- (earlier branch) **A buffer-bench seed crashed the bench at ff_cold** with a rebuilt bias ("no
  full-swing run of 12 cycles in 3 tries"). On main such a seed still stops the bench.
- **The ring's bias lines set the jitter.** In the model's estimate (model bench before the
  filter went in) 24.7 of 25.2 ps at tt and 24.9 of 25.4 ps at ff_hot came from flam_bias's noise
  reaching nsum through the fixed current, which flam_vco copies four times from iu_ring, and
  1 fC on nsum moves the phase by about 11 ps. The fixed current's mirror gate is now filtered by
  100 kOhm and 22 pF (72 kHz nominal, 100 kHz at ff); in a dev run of the estimate at tt with the
  design loop that source fell to 2.64 ps, the filter resistor's own noise included.
- **A driver scaled 16 times settled the filtered fixed current in 172 ns at tt**, too near the
  200 ns bias wait for ss_cold. Scaled 32 times it settles in 94 ns at tt, 133 ns at ss_cold and
  66 ns at ff_hot (vco bench, row vco_fixed_settle).
- **A boost sink used only while close is low would leave the mirror gate at another level in
  lock**, by the sink's own offset, and that error would drift into the locked loop over the
  filter's 2 us. The scaled driver therefore stays on; the fixed current moves by 5 to 31 ppm
  when close rises.
- **The disabled ring's operating point failed at ss_cold** once the start-up run began with en
  low: the stacked nodes between off devices have no DC path at -40 C. The start-up run ramps the
  supply from zero with en low, then raises en.
- **A close edge printed with four significant digits became a step** (ngspice warned of
  non-increasing PWL times) and the ring read a -122 ppm kick at close; with the times printed in
  full and a 50 ps edge through 1 kOhm it reads +2 ppm.
- **Open: the filter's copy chain moves the fixed current** by +3.0 % at ff_hot and -1.5 % at
  ss_cold against the earlier direct mirror, from the different drain voltages in the chain. The
  range rows still hold (6.586 GHz at ss_cold, 3.630 GHz at ff_hot).

- (not taken) **Offsets kept band 31 below 6 GHz at 0.5 V in 6 of 20 seeds at ss_cold** (4.39 GHz
  at worst). No single device is to blame: seven mirrors sit in series between the ring's input
  and its stages, and +15 mV on each of the ring's 70 devices in turn (nominal ss_cold) moved
  band 31 by 7.57 % rss for one sigma, the summing diode most (3.25 %), the other mirror devices
  0.7 to 1.9 % each, the bank switches nothing. The rvt inverters cap band 31 at ss_cold, so a
  seed that loses current loses all of it while one that gains gains little. With every mirror
  device from the input to the summing node as four units (same fins and currents), the tuning
  copy degenerated by 80 mV and the fixed load at 16 fF, the buffer bench counted 20 of 20 seeds
  at ss_cold (lowest 6.075 GHz) and ss_hot (6.472 GHz), and the ring and divider benches' rows
  held at ss_hot and ff_hot (dev runs on the withdrawn rework's benches). The ring grew from 70
  to 124 devices and the buffer bench's CPU by 47 %, and at ff_hot seed 14's band 31 (12.26 GHz)
  swung only to 0.657 V, under the bench's full-swing start. lvt inverters reached 8.53 GHz at
  ss_cold but 14.9 GHz at ff_hot without full swing. Not taken while CI runs past its time;
  first attempt at DR-38.

- **Open: the ring's reach under offsets is short at tt too.** With another fixed-seed draw of
  15 mV offsets a device at tt, one seed in twenty kept band 31 at 0.5 V far below 6 GHz, so
  that die made nothing between its top and 6 GHz in any band. The single 32-fin fixed-current
  stack and the 256-fin filter driver each take a whole 15 mV offset and set most of the ring's
  current, so a band's frequency moves by tens of percent from seed to seed. The buffer bench's
  own seeds all reach 6 GHz at tt, which the documents had taken for the ring's reach there. No
  fix yet (DR-38, pending duty_samples).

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
- **The divider seemed to fail above 10 to 11 GHz.** Its bench changed d 980 ps after out, and at
  11 GHz a cycle of 13 ends before that, so d3 was read before it changed (17 counted as 25). It is
  a limit of the timing window, not of speed: at the fastest bands only band search and trim run,
  with d held. The reach check now changes d early; late changes are checked at 7.2 GHz.
- **With junctions, 4 GHz runs stalled** at the clock input with the looser charge tolerance that
  halves the CPU time at 10 GHz. Clocks under 5 GHz keep chgtol at 1e-18.
- **Out toggled before the clock started** once the devices carried junctions, so the first counts
  were 1 and 4. The sequence is now anchored at the first whole cycle of 20.
- **Open: 173 devices against an aim of 120**, which sets much of the loop run's time.

## Modulator (flam_mash)

- **The first quantizer missed 1.25 ns by 280 ps** as an add followed by a subtract. Both sums are
  now formed side by side, and every adder is a written-out Kogge-Stone tree, because the stock
  flow maps a plain + to a ripple chain.

## Window comparators (flam_vmon)

- **The kit's devices stall the step** at the comparators' regeneration and at inverters driven
  from a slow node, and ngspice names the wrong node. 50 fF on the stage nodes, 10 fF on the
  inverter and output nodes, and vtune driven through R3 onto C3 as the filter does cured part of
  it; about a third of the offset seeds still stall at 0.2, 0.15 and 0.12 ns steps.
- **A steering switch with its gate on its own drain conducted in both states**, so seeds latched.
  Complementary switches on the stage node replaced it.
- **The comparators were redone** (67 devices): each is a resistor-loaded pair of 12 unit devices
  a side on a resistor tail, a second stage of two devices with a resistor load on one side, and
  skewed output inverters; the hysteresis is a resistor divider from the output onto the
  reference gates. An earlier cut of 10 devices a side (57 devices) left two seeds 25 to 27 mV low
  at ss_cold.
- **The first resistor-loaded low pair lost its gain at ff_hot.** With pmos_lvt and 0.32 V
  across its loads, the vtune side kept 12 mV across it (triode) and the hysteresis read 1 mV.
  pmos_rvt and a load-to-tail ratio sized at ff_hot fixed it.
- **The low comparator's hysteresis was half its divider's 9.6 mV** (5.0 mV at tt, 2.8 mV at
  ff_hot), because with one inverter after a low-gain second stage the feedback set in before
  the output switched. Two inverters, and the second stage's load moved to the other side, fixed it.
- **The enable edge and the bench's load inverters stalled the step** at ff_cold and at a trip.
  1 MOhm and 10 fF on the enable switch's gate, and 10 fF on the load inverters' outputs, cured it.
- **The high output chattered at ff** (6 and 4 extra crossings): the port drove the hysteresis
  through an inverter whose threshold sat near half the supply. A third inverter after the
  hysteresis node fixed it.
- **11.1 uA at ff_hot** against 10 uA; every current was lowered by about 20 %.
- **Open: one seed's low trip at the slow corners.** Seed 17 draws the low comparator's input
  sides 17 mV apart (2.8 sigma for 12 devices a side), so its falling trip reaches the end of the
  slow sweep: 0.2337 and 0.2375 of VDD at ss_cold and ss_hot against 0.26 (vmon bench, three
  recorded attempts). Every other vmon row is met at all five corners.

## Control logic (rtl/)

- **Verilator starts every variable at 0**, so the divided-clock reset gate was low from the start,
  never made a falling edge, and the clk_div flops were never reset. The bench now runs with
  unique random initial values and drives reset high then low. The reset is level-sensitive, so
  silicon is not affected, and Icarus starts at X.
- **Loss-of-lock cases never lost lock**: the plant's tuning spans +-14 %, so a 10 % ring jump was
  absorbed. The cases use a 25 % jump.
- **Yosys elaborated only one module** with read_slang's automatic top. The rtl target passes
  --top for each module.
- **A planted fault hid over one period.** With the modulator wrapping at M' - 1, K = 1 and
  M = 2^20 still sums right over one period by chance; the other 26 channels of the list catch it.

## Model (model/)

- **`import model` loaded the bench script** benches/model.py, which shadowed the package. The
  script is now benches/model_bench.py.
- **The step comparison worsened with a measured start frequency** (27.6 % against 12 %): the ring
  is still settling from power-up when the reference is placed. The model starts at the channel's
  frequency.
- **The spur FFT's level fell 6 dB per doubled record** with a matched pump at 20 + 1/3, which is
  the modulator's slowly moving pattern, not a line. The bench uses 2^14 cycles and a flat-top
  window, and reports the largest bin.
- **The model bench took 873 CPU seconds at ff_cold**, where the pump's DC runs stall and retry. It
  now measures trims 0 and 7 and three ring levels a band.

- **The ring's impulse sensitivity fit took start-up edges** and gave a flat -0.38 rad/fC with a
  25 ps residual; only edges after 5 ns are used. Kicks of 5 fC on the bias lines, 8 cycles
  apart, moved the frequency by 6 %, so they are 1 fC and 16 cycles apart.
- **Kicks on the three stage nodes shared their phases**: an offset divided by the count twice,
  and groups timed from the previous group's last kick. Groups are placed in whole periods from
  one edge, and a unit test checks that the kicks cover 36 phases.
- **ngspice's .noise needed care**: the input source needs an ac value or the run aborts; after
  each run the current plot is the integrated one, so the density is read from the plot before
  it; the OSDI BSIM-CMG devices list some components twice, so only each device's total is
  summed, checked against onoise_spectrum within 2 %.
- **Every lock run landed at 5.0 GHz**: the register writes were issued before reset was
  released, so the channel stayed at its reset value. The writes start 100 ns after reset.
- **The model's ring ran about 0.8 % off while the divided edges locked**: the divider's next
  count started from the logic's clock edge, 32 ps after the ring's crossing. It counts from the
  crossing, and the Verilator test checks the ring's mean frequency within 30 ppm.
- **A channel that never closed crashed the model bench** at ss_hot and voided every figure of
  that run. The bench prints lock_us as the run's length with the reason in the log, and leaves
  out freq_err_ppm.

- (not taken) **The sink-polarity fault fails spurs through the model bench, at a price.** With
  close inverted, the model bench's sink run (close high) reads no charge at trims 0 and 7, the
  model locks without the lead, and the worst seed's 19.33 % up/dn mismatch puts a line at
  250 kHz on 16 + 1000/1001: -33.49 dBc at tt, -33.62 at ss_hot and -33.41 at ff_cold against
  -35 (model bench in patched copies, dev runs on the withdrawn rework's benches), and -63.1 dBc
  at tt unpatched. The catch is only 1.5 dB deep and rests on the seed's mismatch, and naming the
  spur row makes the faults rerun the model bench at five corners, 12 to 18 CPU minutes each on a
  loaded machine, against the sink bench's 2 to 3. A model pulse run of 4 cycles in place of 10
  gave the same widths and charges and cut its pump runs from 278 to 148 CPU s at tt. Not taken
  while CI runs past its time; first attempt at DR-36.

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
- **At the cold corners the loop decks lost their preset.** An operating point at zero supply
  fails there, and the transient operating point that ngspice then falls back on drops the
  filter's initial values: the ring started at vtune = 0 and divided to 4.98 ns instead of 4 ns
  at ss_cold. The loop decks now start every node from zero with the supply (uic) and preset
  only the filter's nodes, and each run checks that vtune starts at its preset.
- **Three of the first five cycles of the ten-cycle count at ss_cold had the wrong charge
  sign**: +0.3 to +1.5 fC against 44 to 115 ps early feedback, an offset of up to +4 fC a cycle. Released 60 ns after power-up, the pump's replica loop and
  the filter's vtune node were still settling. The phase detector is now released after 120 ns.
- **The power run ended "early" at a stop time it had reached.** The deck writes the stop time
  to seven digits, and the check compared the run's last point with the unrounded value. The
  bench now rounds the stop time as the deck writes it.
- **The same check failed again once the runs paused**: the pause was asked for at a time
  written to seven digits, and the run stopped 0.04 ps before the unrounded time. Pauses are now
  written to thirteen digits.
- **The whole-transistor loop at tt did not finish in 40 minutes in CI.** Its settling run is
  1.66 us at 2.2 to 2.8 CPU seconds a nanosecond (514 devices at 50 steps a ring cycle; 77 CPU
  minutes with seven other runs on the machine). The loop bench now measures the pump once for all
  channels, runs the count runs beside the settling run in a folder of their own, and has 110
  minutes; the other corners use the fitted ring and divider for the settling run.
- **Some loop runs stop with "timestep too small"** at a step of about 1e-24 s, at a switching
  instant that moves with the step limit: the ten-cycle count at N = 16 at tt at 133.6 ns. A
  stalled run is repeated at 56, then 64 steps a ring cycle, and the log says so.
- **Open: at ff_cold most loop runs stall**, within 3 to 200 ns and at all three step limits,
  and the settling run has not once finished: in the phase detector's and pump's switching after
  a divided edge, during power-up, and twice at the bench's own driver nodes. The linear solver, gmin, a 10 or 100 pS node shunt, reltol, itl4, xmu, gear and
  minbreak left it in place; 1 fF on the bench's driver nodes moved it to later instants. The
  nodes that switch in well under a picosecond for want of junction capacitance are the likely
  cause (the kit's cards leave the areas at zero). lock_corners, loop_freq, loop_count and
  loop_sign have no value there; listed in signoff/pending.
- **Open: at ss_hot and ff_hot the pump delivers +0.3 to +0.8 fC a cycle with no phase error**,
  about four times the plan's static budget (3 % of an 80 ps pulse and 10 nA of leakage). The
  loop holds a static phase offset of about 15 ps, and ten-cycle runs show cycles of a few
  picoseconds of early feedback with positive charge (row loop_sign, listed). The turn-on charge
  of the source-switched unit arrays is the first suspect.

- **A 0.2 ns step did not make a whole-transistor run short enough away from tt.** At ss_cold
  the window reached 10 ppm only 980 ns after the first compared edge (2504 CPU seconds, past 30
  minutes), about as long as from 1 ns. The preset vtune was within 0.8 mV of where the loop
  locked, but at Kvco 2.24 GHz/V that is still 350 ppm, and the filter's zero lets it die away
  with a time constant of about 240 ns. The other corners keep the fitted stand-ins and start
  0.2 ns off; at ss_hot that run stopped after 900 ns and 791 CPU seconds.

- (earlier branch) **With the offset sink the tt settling run took a 1.9 ns step** (a dev run):
  the reference was placed 1 ns late against the first compared edge, while the loop locks with
  the reference leading by t_off (0.82 ns). The loop bench now takes its step against the
  locked phase, and model_match compares the model and the transistors against it.
- (earlier branch) **Shorter count-run releases failed**: at 48 ns the first cycle carried +2.6 fC, and at 84 ns
  two cycles delivered 36 and 45 % less charge than at 120 ns (ss_cold, N = 20); starting from an
  operating point moved the modulator by two cycles at ss_hot and failed at ss_cold. The count
  runs kept 120 ns; they now release at 200 ns with the settling run, once the ring's filtered
  fixed current has settled.

## Sign-off runs

- **The whole run on a fresh clone voided the whole-transistor settling run at tt**, which had met
  its figures (1.01 ppm, 0.08 ps hold): the loop bench had printed a note that quoted ngspice's
  own step-size message from a count run it had repeated at a finer step, and signoff reads such
  words in a command's output as a failed run. The note now names the run's log instead.
- **The power row failed at 0.84 mW** against 60 mW: signoff took so small a figure for one printed
  without its unit's prefix. The figure is in mW; the power bench lists it as printed.
- **The whole run took 113 minutes on eight cores**, against the plan's aim of 60. The
  whole-transistor settling run at tt took 85 CPU minutes beside the rest of the run (61 alone),
  and its bench 105 minutes with presets and count runs, although the loop had settled long
  before the run's fixed 1.66 us ended. Every loop run now powers up, pauses, and places the
  reference itself, so the separate power-up run is gone, and the settling run stops once its
  window shows lock (checked every 40 ns from 460 ns after the first compared edge). The loop
  bench has 90 minutes, and sign-off runs one worker less than the cores, since the count runs
  go on beside the whole-transistor settling run. In the next fresh-clone run the tt settling
  run stopped 1220 ns after its first compared edge (3209 CPU seconds, its bench 57 minutes) and
  the whole `.ci/run` took 74 minutes. The margin to 75 minutes is small: the benches add to
  about 420 worker-minutes, of which the loop takes 35 to 39 minutes at ss_cold, ss_hot and
  ff_hot, and the divider bench 14 to 21 minutes a corner.
- **The whole run of e11b503 ended SIGNOFF FAIL on row model_match**, which holds at every corner
  while the loop bench prints its figure at tt only, where the settling run is whole
  transistors (9.21 % there). The other corners' settling runs use the fitted stand-ins, so there
  is no transistor step response to compare with; the row is listed for them in
  signoff/pending. That run took 63 minutes, with the tt settling run at 1100 ns and 2932 CPU
  seconds.
- **The fresh-clone run of main-next (commit 679bb14) was stopped after 49 minutes**: its tt
  settling run, whole transistors with the redone comparators now in the loop deck, followed
  the earlier run's trajectory exactly (265 and 370 ppm at 525 and 565 ns) but took about 3.9
  CPU seconds a simulated ns against 2.66, so it would have ended near 1165 ns after about 76
  CPU minutes and the whole run near 88 minutes, past the 75 allowed. The count run at N = 16
  at tt also stalled at 50 steps a ring cycle and was repeated at a finer step, and every job after the loop started about 9 minutes later than in the run of c8fad7d. The
  200 ns cost probe, made on a machine at load 8 to 11, had shown no such growth. Main stays at
  the blocks of the run of c8fad7d; the comparators' cost in the loop deck has to come down (fewer
  devices, or the stall-prone nodes) before they are wired in. Afterwards, three 200 ns cost
  probes of the tt settling deck run side by side on an otherwise idle machine gave 549 CPU
  seconds with main's blocks, 665 with the redone comparators wired in (main-next) and 692
  with them, the offset sink and the rebuilt bias (int): the comparators cost 21 %, the sink
  and the bias about 5 % more.

- **The fresh-clone run of 7d939b0 took 131 minutes and ended SIGNOFF FAIL.** At ss_cold the
  pump's DC runs find no transient operating point with the rebuilt bias and the offset sink (pump,
  model and loop benches fail there; the loop's presets stalled on every trim before it), the
  filtered ring's fixed current settled in 207.9 ns at ss_hot against 200 ns, and the
  sink-polarity fault could not be judged because spurs had no figure at ss_cold. The tt settling
  run locked on transistors (7.02 ppm, 1.22 ps hold, 820 ns, 3108 CPU s) but model_match read
  20.59 % and sign_ok 0. Next: the pump's operating point at ss_cold, the loop presets' pump
  curves from trims 0 and 7 only, the ring filter's driver at ss_hot, then a fresh-clone run.
- **The pump's DC operating point at ss_cold.** With the pump's sources held on and close low,
  ngspice finds no operating point at ss_cold (gmin and source stepping fail; a 100 pS shunt on
  every node helped one trim and not the next, and 1 nS was needed). Starting from the settled
  state as initial conditions failed too, at the first time point. Cause: the OSDI devices add no
  gmin of their own, and at -40 C the pump's idle stacks leave nodes held only by femtoamperes.
  Fix: the pump's DC and leakage runs start from a 20 ns supply ramp (uic), as the chip does,
  at a 0.5 ns step; the bias is within 1 % 150 ns after the ramp and the vctrl ramp starts at
  200 ns. At tt the currents agree with the old runs to 0.003 % (47.3078 against 47.3081 uA at
  mid trim); at ss_cold every trim now runs at the first rung. The pump's noise run, which needs
  an operating point, tries 10 pS, 100 pS and 1 nS shunts in turn (100 pS and 1 nS gave
  densities within 0.2 % at ss_cold). The loop's presets and the model take the pump's curves
  from trims 0 and 7 only, on the unit line, so that the cold corners do not retry eight DC runs.
- **The ring's fixed current settled in 207.9 ns at ss_hot** (fresh-clone run of 7d939b0, limit
  200 ns). Reading the start-up deck's waveforms at ss_hot showed the driver and the filter gate
  following the bias's iu_ring within 1.5 mV from 100 ns on: the delay is the bias's sink gate,
  which its 1 uA second stage slews at about 2.8 mV/ns through the 150 fF Miller capacitor, after
  which the 1 pF bypass on that stage's degeneration leaves a doublet whose last 4 to 6 mV creep
  with about 100 ns. Attempt: a 4 uA second stage at the same densities without the bypass,
  Rnull 85 kOhm and Ccomp 75 fF settled the fixed current in 126.7 ns at ss_hot, 87.8 ns at tt and
  59.9 ns at ff_cold (vco bench), but bias_mc then counted 19 of 20 settled seeds at ss_cold and 13
  of 20 at ff_cold, so the bias was kept as it was and the row stays open.

- **The ff_cold loop that stalled in earlier whole runs** now settles: in a dev run of 442f1ca
  (fitted ring and divider, junction areas on every transistor) the settling run stalled once at
  50 steps a ring cycle, ran at 56 and stopped at 6.14 ppm with 0.89 ps of hold, and both
  ten-cycle counts matched their ratios. ss_cold, with the pump's DC runs from a supply ramp,
  stopped at 7.35 ppm with its counts matched.
- **The fresh-clone run of 2738b5c took 115 minutes** (exit 0, SIGNOFF OPEN), over the 100 that
  land with margin. Every loop bench now runs its whole course (54 to 61 minutes each, ss_cold
  included), so the offset-seed pump bench (about 27 minutes) starts only after them, and the
  sink-polarity fault reran the whole pump bench at every corner, two corners at a time (25
  minutes). The sink's rows now have a bench of their own without the pulse and leakage runs
  (under 4 minutes at tt); the loop and pump_mc benches still need cutting.

- **CI of the next change ran past its 120 minutes three times**, so that change did not land.
  It ran the tt count runs first, moved the N = 16 count out of CI and cut the settling run's
  step; none of that stands, since every case stays in CI. Its runs showed that the whole core's
  ring ran 1850 ppm fast at tt against the ring bench's preset, that an operating point of the
  whole core at full supply fails, that a copy without the ring stalls, that KLU, reltol and
  bypass do not shorten the 200 ns power-up, and that the fitted run stalled at 10 and 20 steps a
  ring cycle (at 4.9 and 109.5 ns) and drifted 3.35 ps at 25.
The next six entries were met on a rework of the closed-loop and block benches (commits
3833057 and 2c34177) that was withdrawn after its fresh-clone run, as the last entry says. The
fixes they describe are not in the design now; they are kept for what they taught.

- **Count runs preset from the power-up's node voltages started far from them.** Under uic the
  kit's devices start with no charge, so at the first time point the ring's fixed-current gate
  read 1.01 V against 0.347 V saved, and the run found too few divided edges. The preset runs now
  solve an operating point with every node held at its saved value, which starts on the saved
  state (iu_cp 0.322103 V at t = 0, ss_hot).
- **The bias still moved at 200 ns at ss_hot**: iu_cp by 16 uV and the ring's fixed-current gate
  by 60 uV a nanosecond, so a run started from that state left the 0.1 % window within about
  6 ns. The power-up is now looked at every 20 ns from 160 ns and saved once each of those nodes
  moved less than 0.02 % in 20 ns (280 ns at ss_hot, at 25 steps a ring cycle: 402 CPU s).
- **The fitted settling run stalled at a 20 ps step** ("timestep too small", step 2.5e-23 s) at
  6.9 ns into its power-up, where the bench's own feedback inverters switch. With junction areas on
  the bench's own transistors (the inverters after the divider and on the ratio pins, the ring
  stand-in's diode) the same deck ran its 200 ns power-up at 20 ps in 35 s. A slower bridge edge
  (40 or 80 ps), minbreak, a smaller first step and leaving out the clock's bridge did not help.
- **The first preset runs saw the ring divide by 19 and by 16.** The divider's first two cycles
  after the operating point run at the ratio pins' zero code, before the loop logic sets them,
  and the 26 ns over which the next divided edge is predicted took one of them in (3.73 ns
  mean period at tt). The preset runs now hold the detector for nine divided cycles. The power
  run, preset at 6 GHz, then divided by 16 throughout: its saved state had the divided clock
  high, and the logic's start-up burst was ORed with that clock, so the burst never clocked the
  modulator and bit 3 of 24 never came. The burst now has the modulator's clock to itself and
  hands it over while the divided clock is low (a logic test starts it both ways).
- **The buffer bench measured duty before the buffers' bias had settled.** Each buffer's input
  sits on a coupling capacitor and a 500 kOhm feedback resistor, about 2.5 ns, and the bench
  measured from 2 ns after full swing, so its figures were off by up to 0.7 points (seed 15 at tt
  read 48.30 % and settles to 48.93 %). The duty runs now start from the tuning run's end state
  with each buffer's bias moved to its extrapolated final value, and are preset again where the
  bias still drifts across the window.
- **The fitted settling run's step set its divided edges.** Run at 10 ps from the same state at
  ff_hot, the fitted deck's divided edges stood 4.57 ps from the 50-point version within 100 ns,
  because the pump's charge a cycle depends on the step (vtune 116 uV apart 50 ns after the
  release); at 5 ps they stand 0.21 ps apart, still over the 0.1 ps asked. At 20 and 10 ps the
  fitted run also stalled in the pump's switching at ff_hot and ss_cold. The run is at 5 ps, the
  short deck prints the difference as a figure, and the row stays pending with two attempts.
- **Powering each corner up once cost more than it saved.** The rework ran one power-up a corner
  (260 ns at tt, until the bias lines moved less than 0.02 % in 20 ns) and preset the count runs,
  the tt settling run and the power run from its node voltages, with the fitted run at a 5 ps
  step. Its fresh-clone run (2c34177, 2026-12-25) took 107 minutes and 745 CPU minutes against 84
  and 554 before it, and ended SIGNOFF FAIL. Under eight simulations at once every run took about
  twice its CPU time on a quiet machine: the power-ups took 652 to 1223 CPU s, the fitted runs
  1166 to 1260 s (no cheaper at 5 ps than at 50 points a ring cycle), and the tt loop bench 93
  minutes, since its power-up stalled at 25 steps a ring cycle (53.7 ns) and reran at 28. The
  power bench's own power-up ran it past its 30 minutes, and the buffer bench failed at ff_hot,
  where seed 11's band 31 at 0.5 V (near 13 GHz there) gave no full-swing run of 12 cycles in 3
  tries. The change was withdrawn, so the benches are those of 1d285a1 again. A second attempt
  must count CPU under a full machine, not on a quiet one, and save more per corner than its
  power-up costs.
