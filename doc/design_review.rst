Design review
=============

The findings below come from the plan's design review (DR-1 to DR-12), from a second review
of the plan and the specification, made by reading them without simulation (R2-1, R2-2), and
from the review after the first loop had run on transistors (DR-13 to DR-22), and from the review
after the first corners, model and logic had run (DR-23 to DR-29), and from the review of the
design at 1d285a1 (DR-31 to DR-38; DR-30 is the project's own). Each is a failing
case worked through the plan, with the fix that went into the design or the reason there is none
yet, and the test or run that covers it. A finding whose cover is not built yet names its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At power-up there is no divided clock, so logic clocked by it can never enable the ring
       that makes it, and a reset without a clock leaves band, trim and cal lines unknown.
     - high
     - A start-up controller on the reference clock enables the blocks, waits for the bias,
       releases the divided-clock reset after 16 divided cycles, and reports a stopped clock.
     - ``logic`` bench: the Icarus reset test with clk_div held still (row reset_unknown), and
       the cocotb cases cold start, ring that never starts and ring that stops while locked (row
       logic_failures).
   * - DR-2
     - Levels and pump current made by a beta-multiplier current in resistors follow absolute
       temperature; at ss_hot vhi would sit above the supply and the trimmed bandwidth reaches
       5.8 MHz.
     - high
     - ``flam_bias`` takes every level from one resistor string across the supply and forces
       vmid/R into both sinks, so the trim cancels supply and resistor spread.
     - ``bias`` bench at every corner, rows bias_levels and bias_currents; bandwidth rows not
       yet (``flam:spec:bandwidth_*``).
   * - DR-3
     - With a fixed beta-multiplier starve current the ring runs 2.1 times faster at ff_hot than
       at ss_cold, and the top band pair shares only 15 % of a band.
     - high
     - The ring's fixed current is vmid/R, so its frequency goes as 1/(RC); the top pair is
       checked at ss_cold first.
     - ``vco`` bench at every corner (rows range_low, range_high, band_overlap). The ring still
       spans about 4:1, so div_headroom is open (``flam:spec:div_headroom``).
   * - DR-4
     - The first filter sizing gives 54.6 degrees at ss with a perfect trim and about 51 with
       the trim's errors.
     - high
     - Zero at fc/6 and poles at 6 fc and 15 fc, placed with C3's loading and the PFD's delay.
     - ``model`` bench at every corner, row phase_margin, with the half-period sampling delay and
       the divider's delay in the loop; it misses at the worst offset seed
       (``flam:spec:phase_margin``).
   * - DR-5
     - The lock-time budget added to 5.02 us.
     - medium
     - Shorter band-search counts and a sixth count only at band 0: 4.4 us.
     - ``logic`` bench, case lock_at_band_ends (band 0 through the sixth count); the RTL's counts
       take 368 and 360 cycles against 312 and 328, and row lock_time waits for the model's lock
       transient (``flam:spec:lock_time``).
   * - DR-6
     - With cleared accumulators a rational input gives tones: 4/13 at about -27 dBc.
     - high
     - ``flam_mash`` runs every stage on M' = M 2^k with K' = K 2^k and seeds the first
       accumulator with 1 on apply.
     - ``tests/test_mash.py`` (RTL against the reference model edge by edge); ``logic`` bench, rows
       mean_ratio and mean_ratio_moduli (exact mean over whole periods for 34 moduli, 2 to 2^20);
       planted fault mash_wrap; ``model`` bench, row spurs, over small, large and prime moduli and
       near-integer channels (``flam:spec:spurs``, which misses for the pump's mismatch).
   * - DR-7
     - Two 128-cycle counts give Kvco to +-16 %, so the trimmed bandwidth can reach 5.3 MHz.
     - medium
     - The trim divides by 13 and counts 160 cycles at each level.
     - ``logic`` bench, case gain_count_worst_quantization, in both orders.
   * - DR-8
     - Calibrated at 25 C with little tuning left, the ring leaves the tuning range after a
       25 to 30 K rise and lock is lost.
     - high
     - The ring goes as 1/(RC); the window monitor reports vtune outside its window and the
       sequencer steps the band while locked.
     - ``logic`` bench, case temperature_ramp (band steps after lock, comparator offsets, the
       monitor ignored until resettled); ``vmon`` bench at every corner (``flam:spec:vmon_*``,
       whose trips spread too far under offsets). The model's ramp case is not built
       (``model``).
   * - DR-9
     - A change of N, K, M or mode while locked never recalibrates, so the pump drives vtune to
       a rail.
     - medium
     - Every accepted apply that changes the channel or mode recalibrates.
     - ``logic`` bench, case change_while_locked (N 16 to 24, integer to fractional at 999/1000).
   * - DR-10
     - Lock-detector windows launched on reference rising edges coincide with divided edges in
       lock, so windows count 31 or 33.
     - medium
     - Window edges launch on the reference's falling edge.
     - ``logic`` bench, cases fractional_lock_and_loss, loss_without_auto_recalibration and the
       fractional calibrate_and_lock cases.
   * - DR-11
     - At N = 20, K/M = 1/3 the divider only runs 19 to 21, so the 15/16 extension switch is
       never simulated on transistors.
     - medium
     - A divider run over every ratio 13 to 28 at each corner, and the loop's ten-cycle count
       check also at N = 16, K/M = 1/3.
     - ``div`` bench at every corner, row div_ratios (every ratio, in a sequence with jumps);
       ``loop`` bench, row loop_count, at N = 20 and N = 16 at every corner.
   * - DR-12
     - At 0.665 V and 125 C the up source loses 3.5 to 7.3 % of its current at vctrl 0.55 V.
     - medium
     - Lock lands within 0.25 to 0.45 V; pump mismatch budget of 3 % there and 10 % at 0.5 V.
     - ``pump`` bench at every corner, rows pump_mismatch and pump_mismatch_edge; spurs row not
       yet (``flam:spec:spurs``).
   * - R2-1
     - The spur row used a 3 % pump mismatch from nominal runs, but with 15 mV offsets on every
       device and gm/I of 10 /V one device a side gives about 21 % at one sigma, so the spur
       rises to about -33 dBc.
     - high
     - The pump is built of parallel unit devices so that offsets average, and its fixed-seed
       mismatch run (15 mV on every device of the pump and the bias mirrors) gives the figure
       that the model's spur and bandwidth rows must take. The arrays are not yet large enough.
     - Row ``pump_mismatch_sampled`` (``benches/pump.py mismatch``, 20 seeds at tt): 26.3 %
       worst, still open and listed (``flam:spec:pump_mismatch_sampled``); the model rows that must
       take it are not built yet (``flam:spec:spurs``, ``flam:spec:bandwidth_*``).
   * - R2-2
     - At ss with a 0.19 V window, drift that steps the band lands vtune 10 mV inside the other
       window edge; the loop's 10 % overshoot and 21 mV comparator offsets step it back, and
       the band hops for ever.
     - high
     - The window levels are 3/10 and 7/10 of VDD (0.21 and 0.49 V at 0.7 V, 0.20 and 0.47 V at
       0.665 V). The monitor must be ignored until the loop has resettled after a step, and a
       slow-corner 6 GHz drift case with comparator offsets must pass.
     - Window levels: ``bias`` bench, row bias_levels. The sequencer's rule and the drift case at
       ss and 6 GHz: ``logic`` bench, cases temperature_ramp and band_hop_at_slow_corner. The
       comparators: ``vmon`` bench, still open (``flam:spec:vmon_*``).
   * - DR-13
     - Under 15 mV offsets the pump's up/dn mismatch reached 26 %; locked with no offset the
       detector swings across zero, and the bent transfer folds the modulator's noise into
       spurs (-30 dBc at N + 1000/1001).
     - high
     - An offset sink of fixed width after each reference edge, on only while the loop is
       closed (close), holds the detector on one side: the loop locks with the reference leading
       by t_off, and mismatch leaves a static phase.
     - ``pump_sink`` bench, rows pump_t_off_min and pump_t_off_max (0.80 to 0.93 ns at every
       corner in dev runs of 442f1ca); ``model`` bench, row spurs with the worst seed and the sink measured on
       the transistors; planted fault pump_sink_polarity (the sink's control inverted, caught by
       row pump_t_off_min of the ``pump_sink`` bench, whose sink runs then read no charge).
   * - DR-14
     - The bias sinks forced 0.1 V across their resistors, so one amplifier's offset moved the
       pump's current by up to 65 % and the ring by 17.8 % at one sigma; some seeds oscillated.
     - high
     - 0.2 V on the sense resistors, one two-stage amplifier of 12 units a side holding the mean of
       both sense nodes, degenerated lvt sink units sharing one gate (58 devices): within 10.66 %
       (pump) and 8.27 % (ring) over 20 seeds at every corner, every seed settled.
     - ``bias_mc`` bench at every corner (rows bias_iu_spread, bias_ring_spread, bias_settled,
       bias_mc_samples, bias_mc_sigma); ``buf`` bench, row duty_samples, still short of 20 at the
       slow corners for the ring's own offsets (``flam:spec:duty_samples``); ``pump_mc`` at tt.
   * - DR-15
     - The ring's fastest band reaches 9.4 GHz at tt and 12.6 GHz at ff, and the divider was
       checked to 10 GHz only.
     - high
     - The divider bench measures the fastest band at 0.5 V and checks every ratio at 1.1 and
       1.25 times it; the divider needed no change (its apparent limit was the bench's late d).
     - ``div`` bench at every corner (rows div_ratios and div_reach); ``model`` bench, row
       div_headroom.
   * - DR-16
     - No transistor carried junction areas, so the kit's cards gave no junction capacitance.
     - medium
     - adej, asej, pdej and psej on every transistor from its fin count, through a function
       written once in each block.
     - Every bench; every block carries them now, flam_bias, flam_pfd and flam_cp included. The
       ff_cold loop settles with them (6.14 ppm in a dev run of 442f1ca, after one stall at 50 steps
       a ring cycle and a repeat at 56), rows lock_corners, loop_freq and loop_count.
   * - DR-18
     - A steady offset current against one pulse a cycle puts about 22 uA at 250 MHz into the
       filter, a -33 dBc reference spur at ff.
     - high
     - The offset is a gated sink pulse just after each reference edge, built in flam_pfd and
       flam_cp; the model computes the reference spur from the charge waveform and the filter's
       impedance, averaged over the run's cycles.
     - ``model`` bench, figure ref_spur_dbc within row spurs.
   * - DR-19
     - The bandwidth budget added fixed per-channel errors as rss; as a product they reach
       5.45 MHz at tt.
     - high
     - The model takes the worst-case product over every channel at the worst offset seed; count
       windows open on a divided edge.
     - ``model`` bench, rows bandwidth_low and bandwidth_high (open for the pump's 64.67 %
       spread, ``flam:spec:bandwidth_*``).
   * - DR-20
     - A band step while locked at ss in the top band pair puts 2.7 to 3.5 ns on the divided edge
       and slips a cycle.
     - medium
     - Steps at or above a set band go through the filter's calibration drive.
     - ``logic`` bench, case band_hop_at_slow_corner; the drive's settling, rows lf_cal_settle
       and lf_cal_error. The model's case (``model`` bench, figure band_step_slips, at the top band
       pair in use, t_off 1.2 ns and the lowest-gain seed) still slips at every corner it was run
       at, where the sequencer steps below its calibration-drive band (``band_step``).
   * - DR-21
     - A fixed sink cannot hold t_off in its window over the trim's 1.875:1.
     - medium
     - The sink is a current copier of the up source's units and trim bits on the same mirror
       reference, held at vctrl by an amplifier between pulses.
     - ``pump`` bench at every corner, rows pump_t_off_min and pump_t_off_max over trims 0 to 7 at
       0.2 and 0.49 V; ``pump_mc`` prints t_off over its seeds at trims 0 and 7.
   * - DR-17
     - The fresh-clone CI run took 113 minutes against a limit of 120, and the loop bench was
       allowed 130. The tt settling run simulated 1.66 us although it had settled well before.
     - high
     - Every settling run pauses every 40 ns and stops once two successive checks show lock
       (DR-26). The separate power-up run is gone: the run itself pauses after power-up and places
       the reference. The loop bench has 90 minutes, and sign-off runs one worker less than the
       machine has cores, because the count runs go on beside the whole-transistor settling run.
     - The README records each fresh-clone run's time; the loop bench's log gives each settling
       run's length and CPU time.
   * - DR-22
     - From a 1 ns step the window reaches 10 ppm only after about 1 us, so a whole-transistor
       settling run takes about an hour of CPU, past 30 minutes a corner.
     - high
     - Corrected by DR-26 and DR-28: the tt run starts 0.25 ns off the locked phase; the other
       corners start 0.2 ns off with the stand-in ring and divider fitted to their benches.
     - ``loop`` bench at every corner (rows lock_typical, lock_corners); the log names each run's
       composition and CPU time.
   * - DR-23
     - The bias's noise reaches every ring stage through the fixed current: 24.7 of 25.2 ps of the
       jitter estimate at tt.
     - high
     - The fixed current's mirror gate is filtered by 100 kOhm and 22 pF (72 kHz nominal, 100 kHz
       at ff), sized from the closed loop's integral and the resistor's own noise at 125 C; never
       on nsum.
     - ``model`` bench at every corner, row jitter, with the estimate by source (ring devices by
       impulse sensitivity and .noise, the bias network with the filter's resistor, pump, filter,
       the modulator with its folded floor) and the phase-noise plot by source.
   * - DR-24
     - A filter on the fixed current would slow calibration and, on nsum, enter the loop.
     - high
     - A complementary switch across the resistor conducts until close; a diode scaled 32 times
       charges the capacitor at enable and stays on, so the gate's level does not change at close.
     - ``vco`` bench at every corner, rows vco_fixed_settle (207.9 ns at ss_hot in the fresh-clone
       run of 7d939b0, still open, set by the bias's start-up) and vco_close_step; the model's lock transient takes the settling in its plant
       (rows lock_time, lock_freq); every loop run opens the switch at the release and must keep
       lock (rows lock_typical, loop_count, loop_sign).
   * - DR-25
     - The tt settling run started five minutes late, behind shorter benches.
     - medium
     - The closed-loop rows lead the locked limits file, and the project's long benches' rows lead
       its own.
     - The fresh-clone run's log, in which the tt loop bench starts first.
   * - DR-26
     - A run that stops at its first window under the limit reports a figure just under 10 ppm.
     - medium
     - The settling run stops only after two successive checks, 40 ns apart, both under the
       limits, and reports the later.
     - ``tests/test_settle.py`` and ``tests/test_loop_bench.py``: a record whose error crosses zero
       does not stop the run; the loop bench's log lists every check.
   * - DR-27
     - A plain window carries 4 to 8 ppm rms of the modulator's own wander.
     - medium
     - Frequency and hold on block means of the ring's time error (first and last 30-cycle means
       over a 90-cycle span), in the loop bench and in the model's lock rows (``model/settle.py``).
     - ``tests/test_settle.py``: a noiseless locked record of 16 + 1/17 reads under 5 ppm at every
       check, a known 10 ppm offset reads 10 ppm with its sign; the logs name the estimator.
   * - DR-28
     - The tt settling run from 1 ns does not fit the CI budget.
     - medium
     - The tt step is 0.25 ns against the locked phase (t_off from the pump's measured sink), and
       model_match compares that response over 0.6 us against the locked phase.
     - ``loop`` bench at tt (rows lock_typical, model_match); the README records the run's length.
   * - DR-29
     - The spur figure was the largest bin, which falls with every doubled record.
     - high
     - A spur is a line: it holds within 1.5 dB from half the record to the whole and clears the
       local floor by 13 dB, on records of 2^18 or 2^19 cycles; the floor goes into the jitter
       estimate as the modulator's folded noise.
     - ``tests/test_spurs.py`` (a -40 dBc line in a -45 dBc floor is found within 1 dB, a floor
       alone gives no line); ``model`` bench, row spurs, whose log names the worst channel, its
       lines, its floor and the offsets below each record's reach.
   * - DR-30
     - At ss_cold the pump's DC runs found no operating point with the sources held on (pump,
       model and loop benches failed there), and every cold-corner run retried with node shunts.
     - high
     - The DC and leakage runs start from a supply ramp (uic), as the chip does; the noise run,
       which needs an operating point, tries node shunts in turn; the presets take trims 0 and 7.
     - ``pump`` bench at ss_cold (every DC run at the first rung); ``tests/test_pump.py`` (the
       unit line between trims 0 and 7, and a sink that takes nothing reads no lead).
   * - DR-31
     - The closed-loop runs paid for power-up and a ring's step they did not need: every count
       run powered the core up from zero, the fitted settling run stepped at 50 points a ring
       cycle, and a fresh-clone run took 84 to 101 minutes.
     - high
     - Not built. A rework powered each corner up once and preset the count runs, the tt
       settling run and the power run from that run's node voltages, with the fitted run at a
       5 ps step; its fresh-clone run took 107 minutes and 745 CPU minutes, more than before,
       and it was withdrawn (see the design failures). The loop bench is that of 1d285a1.
     - ``signoff/pending`` (closed_loop_runs); the fresh-clone run in the README.
   * - DR-32
     - The pump's current spreads by 31.5 % over 20 offset seeds, since its references are single
       units; the bandwidth budget leaves about 8 %.
     - high
     - Not built: more units or degeneration in the pump's references and the bias's part.
       The shares (bias 9.66 %, pump 27.55 % at tt) come from a dev run of the withdrawn rework,
       whose pump_mc printed them.
     - ``pump_mc`` bench log (the spread); ``signoff/pending`` (pump_icp_spread).
   * - DR-33
     - At ss_hot the 6 GHz channel fails calibration in band 30 (the largest trim 8 % short of
       the design gain), and the 4 and 5 GHz channels fail when the trim's counts fall low.
     - high
     - Not built: a wider trim range or a flatter Kvco/f in the top bands, with the model bench's
       figure of the trim's least margin.
     - ``signoff/pending`` (trim_reach, lock_time, lock_freq).
   * - DR-34
     - The sign test judged cycles against the t_off computed from the sink, while the loop
       locks about 9 ps past it (the detector's and pump's switching charge).
     - medium
     - Not built. The withdrawn rework fitted a line through each count run's charge against
       phase error and judged cycles against its zero (the lock point); it went out with the
       rest of that change.
     - ``signoff/pending`` (loop_sign).
   * - DR-35
     - model_match compares a different model from the model bench's, at tt only.
     - high
     - Not built: the model bench's loop, fed by the loop bench's curves, compared at every
       corner with the static charge per cycle.
     - ``signoff/pending`` (model_match_corners, model_match).
   * - DR-36
     - No circuit fault moves a row of the model.
     - medium
     - Not built: the sink-polarity fault failing spurs through the model bench.
     - ``signoff/pending`` (fault_model_row).
   * - DR-37
     - The jitter estimate takes the ring's noise at one channel and leaves out the detector,
       divider and feedback buffer.
     - medium
     - Not built: the ring's density at both band ends at each corner and the three sources
       referred to the detector's input.
     - ``signoff/pending`` (model).
   * - DR-38
     - Offsets keep band 31 below 6 GHz at 0.5 V in six of 20 seeds at ss_cold, and, on other
       seeds, at tt.
     - medium
     - Not built: the top band's reach for every seed.
     - ``signoff/pending`` (duty_samples).
