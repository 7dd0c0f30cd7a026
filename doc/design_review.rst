Design review
=============

The findings below come from the plan's design review (DR-1 to DR-12), from a second review
of the plan and the specification, made by reading them without simulation (R2-1, R2-2), and
from the review after the first loop had run on transistors (DR-17 and DR-22 so far; the other
findings of that review, DR-13 to DR-16 and DR-18 to DR-21, are not in this table yet). Each
is a failing case worked through the plan, with the fix that went into the design or the reason
there is none yet, and the test or run that covers it. A finding whose cover is not built yet
names its row in ``signoff/pending``.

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
     - Not covered yet: the start-up logic is not built (``flam:spec:logic_*``,
       ``flam:spec:reset_unknown``).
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
     - Not covered yet: the phase-domain model is not built (``flam:spec:phase_margin``).
   * - DR-5
     - The lock-time budget added to 5.02 us.
     - medium
     - Shorter band-search counts and a sixth count only at band 0: 4.4 us.
     - Not covered yet (``flam:spec:lock_time``).
   * - DR-6
     - With cleared accumulators a rational input gives tones: 4/13 at about -27 dBc.
     - high
     - ``flam_mash`` runs every stage on M' = M 2^k with K' = K 2^k and seeds the first
       accumulator with 1 on apply.
     - ``tests/test_mash.py`` (RTL against the reference model edge by edge, exact mean over whole
       periods of the model); the loop runs use it. Spurs row not yet (``flam:spec:spurs``).
   * - DR-7
     - Two 128-cycle counts give Kvco to +-16 %, so the trimmed bandwidth can reach 5.3 MHz.
     - medium
     - The trim divides by 13 and counts 160 cycles at each level.
     - Not covered yet: the sequencer is not built (``flam:spec:logic_*``).
   * - DR-8
     - Calibrated at 25 C with little tuning left, the ring leaves the tuning range after a
       25 to 30 K rise and lock is lost.
     - high
     - The ring goes as 1/(RC); the window monitor reports vtune outside its window and the
       sequencer steps the band while locked.
     - Not covered yet: ``flam_vmon`` and the sequencer are not built (``flam_vmon``).
   * - DR-9
     - A change of N, K, M or mode while locked never recalibrates, so the pump drives vtune to
       a rail.
     - medium
     - Every accepted apply that changes the channel or mode recalibrates.
     - Not covered yet (``flam:spec:logic_*``).
   * - DR-10
     - Lock-detector windows launched on reference rising edges coincide with divided edges in
       lock, so windows count 31 or 33.
     - medium
     - Window edges launch on the reference's falling edge.
     - Not covered yet (``flam:spec:logic_*``).
   * - DR-11
     - At N = 20, K/M = 1/3 the divider only runs 19 to 21, so the 15/16 extension switch is
       never simulated on transistors.
     - medium
     - A divider run over every ratio 13 to 28 at each corner, and the loop's ten-cycle count
       check also at N = 16, K/M = 1/3.
     - ``div`` bench at every corner, row div_ratios (every ratio, in a sequence with jumps);
       ``loop`` bench, row loop_count, at N = 20 and N = 16 (no value at ff_cold, where the runs
       stall: ``flam:spec:loop_count``).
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
     - Window levels: ``bias`` bench, row bias_levels (vwl and vwh among the levels). The
       monitor, the sequencer's rule and the drift case are not built yet (``flam_vmon``,
       ``flam_seq``, ``flam:spec:logic_*``).
   * - DR-17
     - The fresh-clone CI run took 113 minutes against a limit of 120, and the loop bench was
       allowed 130. The tt settling run simulated 1.66 us although it had settled well before.
     - high
     - Every settling run pauses every 40 ns from 460 ns after the first compared edge and stops
       once its window shows lock (10 ppm, 2 ps hold). The separate power-up run that placed the
       reference is gone: the run itself pauses after power-up and places the reference. The
       loop bench has 90 minutes, and sign-off runs one worker less than the machine has cores,
       because the count runs go on beside the whole-transistor settling run.
     - The README records each fresh-clone run's time; the loop bench's log gives each settling
       run's length and CPU time.
   * - DR-22
     - From a 1 ns step the window reaches 10 ppm only after about 1 us, so a whole-transistor
       settling run takes about an hour of CPU, past 30 minutes a corner.
     - high
     - The tt run keeps the 1 ns step at its real length. The other corners use the stand-in
       ring and divider fitted to their benches, and still start from the 1 ns step; starting
       them 0.1 to 0.25 ns off the locked phase is not done yet.
     - ``loop`` bench at every corner (rows lock_typical, lock_corners); the log names each
       run's composition and CPU time.
