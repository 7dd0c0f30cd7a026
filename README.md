# Flam

Flam is a fractional-N clock synthesizer for a multimedia SoC. It makes 4.0 to 6.0 GHz from a
250 MHz reference as exactly (N + K/M) x 250 MHz, with N from 16 to 24 and any modulus M from 2
to 2^20, so rational rates such as 1000/1001 video clocks carry no phase drift. Each stage of its
MASH 1-1-1 modulator is a variable-modulus quantizer running on the scaled modulus M 2^k with an
odd seed, which keeps small moduli free of tones (M. Borkowski, "Digital Delta-Sigma Modulation:
Variable Modulus and Tonal Behaviour in a Fixed-Point Digital Environment", chapter 4). The analog
blocks are hand-written transistor netlists on ASAP7 at 0.7 V, simulated in ngspice; the design
is pre-layout.

```
 ref 250M --->+-----+ up/dn +----+ vctrl +-----------+ vtune +----------------+ p1 +-----+
              | PFD |------>| CP |------>| LF R1C1C2 |------>| ring, 3 stages |--->| buf |--> clkout
   fb ------->+-----+       +-^--+       | R3C3, cal |       | 5-bit cap bank | p2 +-----+
    ^                   trim  |iu        +-----^-----+       +---^-------^----+--->| buf |--+
    |  +--------------+       |     vlo vmid vhi|                |band   |iu_ring p3 +-----+  |
    +--| div 13..28   |<------+-----------------+                |       |       -->| buf |(dummy)
       | 2/3 x4, TSPC |<--+   |   +------+                       |       |          +-----+  |
       +------+-------+   |   +---| bias |-----------------------+-------+  (divider input)<-+
              | clk_div   d       +------+
              +---------->+---------------------------------+
                          | flam_ctrl: registers, start-up, |<-- ref, pclk, APB
                          | sequencer, count, lock, MASH    |
                          +---------------------------------+
```

## Set-up

The machine needs ngspice 45 with its Icarus bridge, Icarus Verilog 13, Verilator 5, Yosys with read_slang,
the ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the
sign-off command `signoff`. `signoff` is the project's sign-off tool: only a run that ends with
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && export PATH=$PWD/.venv/bin:$PATH
make lock    # closed loop on transistors at the typical corner, and its lock-transient plot
make test    # what CI runs: RTL synthesis, the unit tests, and a whole `signoff run`
make crossings   # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
```

`make lock` runs the loop bench at tt: the presets from the ring and pump benches (band, vtune,
trim, and the lead t_off that the pump's offset sink sets), then the whole-transistor settling run
at 50 steps a ring cycle from a 0.25 ns step against the locked phase, with the ten-cycle count
runs beside it. The run stops once two checks in a row, 40 ns apart, show the frequency within
10 ppm and the hold within 2 ps, both judged on block means of the ring's time error (the last
and first 30-cycle means of a 90-cycle span). `make plots` also redraws the ring's tuning curves.
`make test` runs sign-off with one worker a core.

`.ci/run` makes the virtual environment inside the clone, installs the packages, runs
`make test` and prints `signoff/pending`.

The last `.ci/run` on a fresh clone (commit 2738b5c, 2026-12-23, empty HOME, eight cores) took
RUNTIME minutes and ended VERDICT. Sign-off's spec checks took 87 minutes and the planted faults
about 25 more. Each loop bench took 54 to 61 minutes: at tt the whole-transistor settling run
stopped 820 ns after its first compared edge with 3108 CPU seconds, and the other corners' runs,
with the fitted ring and divider, stopped between 6.1 and 9.2 ppm. The offset-seed pump bench
(pump_mc, about 27 minutes) starts only when the loop benches free their workers, so it sets the
end of the spec checks. That run is over the 100 minutes that land with margin. After it, the
sink's rows moved from the pump bench to a bench of their own (pump_sink: the DC runs and the sink
runs, no pulse or leakage runs), which the sink-polarity fault reruns at every corner in place
of the whole pump bench; that change has not had a whole run.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file: `flam_bias`, `flam_pfd`, `flam_cp`, `flam_lf`, `flam_vco`, `flam_buf`, `flam_div`, `flam_vmon`, and the top `flam_pll` |
| `rtl/` | synthesisable SystemVerilog: `flam_ctrl` on top of `flam_regs`, `flam_start`, `flam_seq`, `flam_count`, `flam_lock`, `flam_mash` and two synchronisers |
| `benches/` | ngspice decks and command benches that print the sign-off figures; `standin/` holds the behavioural blocks used while closing the loop; `logic/` the logic bench's Icarus, Verilator and cocotb parts |
| `model/` | the phase-domain model (loop parameters, linear loop, event-driven run, spurs, noise, step comparison), the modulator's reference and the plant that the logic bench closes its loops around |
| `signoff/` | `flam.toml`, the locked `flam.limits.toml`, and `pending` |
| `tests/` | unit tests of the measurement code and the modulator |
| `doc/` | design review table, design failures, datasheet notes, the logic's notes, the crossings and plots |

## Results

<!-- results table: generated by scripts/results_table.py, do not edit -->
From `signoff run signoff/flam.toml` (signoff 1.6c), finished 2026-12-22 23:09 UTC on commit c8fad7d: verdict SIGNOFF OPEN. Every figure is from schematic-level transistors or from the model, as its row says.

| row | figure | limit | worst | at | status |
|---|---|---|---|---|---|
| range_low | vco.f_low_ghz | <= 4 GHz | 3.566 GHz | ff_hot | pass |
| range_high | vco.f_high_ghz | >= 6 GHz | 6.618 GHz | ss_cold | pass |
| band_overlap | vco.overlap_min_pct | >= 20 % | 29.27 % | ss_hot | pass |
| duty_low | buf.duty_min_pct | >= 46 % | 47.68 % | ss_cold | pass |
| duty_high | buf.duty_max_pct | <= 54 % | 52.51 % | ss_cold | pass |
| duty_samples | buf.samples | >= 20  | 17 | ss_hot | fail |
| mismatch_sigma | buf.vt_sigma_mv | >= 14 and <= 16 mV | 14.84 mV | tt | pass |
| power | power.total_mw | <= 60 mW | 0.8563 mW | tt | pass |
| bias_startup | bias.startup_ns | <= 200 ns | 39.85 ns | ss_hot | pass |
| lock_typical | loop.transistor_settled | >= 1  | 1 | tt | pass |
| lock_corners | loop.settled | >= 1  |  |  | error |
| loop_freq | loop.freq_err_ppm | <= 10 ppm |  |  | error |
| loop_count | loop.count_ok | >= 1  |  |  | error |
| loop_sign | loop.sign_ok | >= 1  |  |  | error |
| model_match | loop.step_err_pct | <= 20 % |  |  | fail |
| bandwidth_low | model.bw_min_mhz | >= 2.8 MHz | 1.282 MHz | ss_hot | fail |
| bandwidth_high | model.bw_max_mhz | <= 5.2 MHz | 7.153 MHz | ss_cold | fail |
| phase_margin | model.pm_min_deg | >= 55 deg | 46.26 deg | ss_cold | fail |
| lock_time | model.lock_us | <= 5 us |  |  | fail |
| lock_freq | model.freq_err_ppm | <= 10 ppm |  |  | fail |
| jitter | model.jitter_ps | <= 10 ps |  |  | fail |
| jitter_stretch | model.jitter_ps | <= 8 ps |  |  | not run (stretch) |
| spurs | model.spur_dbc | <= -35 dBc | -25.6 dBc | ff_cold | fail |
| div_headroom | model.div_headroom_pct | >= 10 % | 25 % | tt | pass |
| logic_failures | logic.failures | <= 0  | 0 | tt | pass |
| logic_cases | logic.cases | >= 8  | 27 | tt | pass |
| mean_ratio | logic.ratio_errors | <= 0  | 0 | tt | pass |
| mean_ratio_moduli | logic.ratio_moduli | >= 30  | 34 | tt | pass |
| reset_unknown | logic.reset_unknown | <= 0  | 0 | tt | pass |
| flow_period | flow.clock_period_ns | <= 1.25 ns |  |  | fail |
| flow_derate | flow.derate_pct | >= 5 % |  |  | fail |
| setup_slow | flow.setup_slack_slow_ns | >= 0 ns |  |  | fail |
| setup_fast | flow.setup_slack_fast_ns | >= 0 ns |  |  | fail |
| hold_slow | flow.hold_slack_slow_ns | >= 0 ns |  |  | fail |
| hold_fast | flow.hold_slack_fast_ns | >= 0 ns |  |  | fail |
| route_drc | flow.drc_violations | <= 0  |  |  | fail |
| route_open | flow.open_nets | <= 0  |  |  | fail |
| pfd_min_pulse | pump.pfd_min_pulse_ps | >= 40 and <= 80 ps | 42.99 ps | ff_cold | pass |
| pump_mismatch | pump.mismatch_max_pct | <= 3 % | 1.342 % | ss_hot | pass |
| pump_mismatch_edge | pump.mismatch_0v5_pct | <= 10 % | 5.595 % | ss_hot | pass |
| pump_leak | pump.leak_na | <= 10 nA | 6.132 nA | ss_hot | pass |
| pump_mismatch_sampled | pump_mc.mismatch_worst_pct | <= 3 % | 26.25 % | tt | fail |
| bias_currents | bias.current_err_max_pct | <= 3 % | 1.029 % | ss_hot | pass |
| bias_levels | bias.level_err_max_pct | <= 1 % | 6.677e-06 % | ff_hot | pass |
| lf_cal_settle | lf.cal_settle_max_ns | <= 20 ns | 19.14 ns | ss_cold | pass |
| lf_cal_error | lf.cal_error_max_mv | <= 1 mV | 0.3315 mV | ff_cold | pass |
| div_ratios | div.ratio_errors | <= 0  | 0 | tt | pass |
| div_reach | div.headroom_pct | >= 10 % | 25 % | tt | pass |
| vmon_low_trip_min | vmon.low_trip_min_frac | >= 0.26  |  |  | error |
| vmon_low_trip_max | vmon.low_trip_max_frac | <= 0.34  |  |  | error |
| vmon_high_trip_min | vmon.high_trip_min_frac | >= 0.66  |  |  | error |
| vmon_high_trip_max | vmon.high_trip_max_frac | <= 0.74  |  |  | error |
| vmon_hysteresis | vmon.hysteresis_min_mv | >= 8 mV |  |  | error |
| vmon_chatter | vmon.chatter | <= 0  |  |  | error |
| vmon_samples | vmon.samples | >= 20  |  |  | error |
| vmon_sigma | vmon.vt_sigma_mv | >= 14 and <= 16 mV |  |  | error |
| vmon_off | vmon.off_output_max_v | <= 0.05 V |  |  | error |
| vmon_current | vmon.supply_ua | <= 10 uA |  |  | error |
<!-- end of results table -->

In that run the whole-transistor settling run at tt (row lock_typical) stopped at its first
window under 10 ppm: 8.38 ppm and 0.91 ps of hold over 90 reference cycles, with the modulator
acting at N = 20 + 1/3. Because each settling run stops there, its frequency figure always lands
just under the limit. The settling runs with the fitted ring and divider reached 9.06 ppm at
ss_cold, 9.40 at ss_hot and 6.92 at ff_hot, and every ten-cycle count on transistors matched its
ratios at tt, ss_cold, ss_hot and ff_hot. At ff_cold the settling run stalled at 146 ns at all
three step limits, so lock_corners, loop_freq, loop_count and loop_sign have no value there
(blank above), and the pump's static charge at ss_hot and ff_hot failed the sign check.
`signoff/pending` says what stays open and why.
