# Flam control logic

`flam_ctrl` calibrates and watches the loop. It runs on three clocks: pclk for the register port,
the 250 MHz reference for start-up and the counting windows, and the divided clock for the
sequencer, the modulator, the counter and the lock detector. The divided clock only exists once
the ring runs, so start-up lives on the reference, and the divided clock's logic is held in reset
(asserted at once, released on its own clock) until 16 divided cycles have been seen.

## Calibration

After an enable, the bias gets 50 reference cycles. The sequencer then opens the loop with
vtune at vmid, divides by N with the modulator off and runs a binary search over the 32 bands,
starting at band 16. Each count is taken in a window of 32 reference cycles for the first three
steps and 64 for the last two, and band 0 gets a sixth count when the search ends there. Of the
two bands that straddle the target, the one whose count is closer is kept.

The trim then divides by 13 and counts 160 reference cycles with vtune at vlo and at vhi. The
target must lie between the two counts, or calibration fails. t is chosen so that
(8 + t) times the count difference is nearest 284/16 times (N + K/M), which is the mid trim for a
ring whose gain is 0.4 of its frequency per volt. A trim more than 1/12 away from that at its
best fails too. The loop is then closed from vmid and the lock detector starts.

Counting windows are launched on the reference's falling edge, which is half a period away from
the divided edges of a locked loop, and reach the divided clock through a two-flop synchroniser.
Lock is declared after 8 windows of 32 reference cycles that each hold exactly 32 divided cycles,
and lost once the running count error reaches two.

## While locked

When vmon reports vtune outside its window, the band moves by one towards the middle, and vmon is
then ignored for 16 lock windows while the loop resettles. A step that touches band 30 or 31
(parameter `HOP_BAND`) goes through the filter's calibration drive instead, since a direct step in
the top band pair at the slow corner can slip a cycle: the loop opens, the band changes, C1 and
vtune are driven to vmid for 15 divided cycles and the loop closes again.

Any accepted apply that changes the channel, the mode or an override recalibrates. An apply that
arrives during calibration waits for its end. With auto-recalibration set, a loss of lock
recalibrates too, and so does a loop that has not locked within 64 windows of closing, which is
reported as lost lock. A failed calibration leaves the loop open at vmid until the next apply. If the
divided clock stops for 64 reference cycles, its logic is reset, which opens the loop at vmid, and
the status shows no divided clock and a failed calibration.

## Registers

Every register is 32 bits on the APB port, with no wait states and no errors. The channel and
override fields are staged by writes and take effect only through APPLY. An apply with N outside
16..24, M outside 2..2^20 or K >= M is rejected, and the last good setting stays in force. Reads of
CHANNEL, K, M and OVERRIDE give the setting in force.

| address | name | bits |
|---|---|---|
| 0x00 | CTRL | 0 enable, 1 auto-recalibration |
| 0x04 | CHANNEL | 4:0 N, 8 fractional mode |
| 0x08 | K | 19:0 |
| 0x0c | M | 20:0 |
| 0x10 | OVERRIDE | 4:0 band, 8 band override, 18:16 trim, 24 trim override |
| 0x14 | APPLY | write 1 to bit 0 |
| 0x18 | STATUS | see below (read only) |

| STATUS bit | meaning |
|---|---|
| 0 | calibrated, loop closed |
| 1 | locked |
| 2 | lock lost since the last calibration |
| 3 | calibration failed |
| 4 | last apply rejected |
| 5 | no divided clock |
| 12:8 | band |
| 18:16 | trim |
| 24 | an apply is still on its way to the divided clock |

## Verification

The logic bench (`signoff sim signoff/flam.toml logic --corner tt`, `benches/logic.py`) runs three
parts. An Icarus test resets `flam_ctrl` with the divided clock stopped and counts unknown output
bits. A Verilator harness sums d over one whole modulator period for 34 channels, with moduli
from 2 to 2^20, and checks the mean against N + K/M in integers. The cocotb cases run `flam_ctrl`
in Verilator with its loops closed around the plant model `model/plant.py`, a behavioural ring,
filter, pump, divider and vmon with typical parameters (and a slow-corner band table for the band
hop).

| case | checks |
|---|---|
| cold_start | enable, bias wait, release after the heartbeat, lock |
| calibrate_and_lock (6) | 4.0, 5.0 and 6.0 GHz, integer and fractional: closest band, trim, vtune, phase |
| lock_at_band_ends (2) | 4.0 GHz at band 0 (sixth count) and 6.0 GHz at band 31 |
| calibration_fails (4) | target beyond the top or bottom band, Kvco too low or too high |
| ring_never_starts, ring_stops_while_locked | no divided clock, loop open at vmid |
| change_while_locked (2) | N 16 to 24, integer to fractional 999/1000 |
| temperature_ramp | 150 K at -0.1 %/K with comparator offsets: single steps, no slip |
| band_hop_at_slow_corner | 6 GHz at ss: the step into band 31 goes through the calibration drive |
| fractional_lock_and_loss, loss_without_auto_recalibration | N 20 + 1/3 holds lock, a 25 % jump loses it |
| lock_never_comes | no pump current: reported as lost after 64 windows, loop left closed |
| rejected_settings | N 15 and 25, M 1 and 2^20 + 1, K = M |
| apply_during_calibration, reset_during_calibration | the apply waits, the reset is immediate |
| gain_count_worst_quantization (2) | counts 0.02 either side of whole numbers at N = 16, both orders |

These figures come from the plant model, in the logic bench run of commit 67a7d4c
(`python3 benches/logic.py`, about 35 CPU seconds with its builds). In the cold start case the
band search took 300 reference cycles and the trim 360 (including the wait at vmid before
closing), and the lock flag came 4.16 us after enable. A search that needs the sixth count
(lock_at_band_ends at band 0) took 368 cycles. Each count carries about 10 cycles of crossing and
sequencing beyond its window, so the search with its sixth count is over the 312 cycles of the
lock-time budget, and the trim is over its 328.
