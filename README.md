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

The last `.ci/run` on a fresh clone (commit fd6c8ad, 2026-12-25, empty HOME, eight cores)
took 109 minutes with 714 CPU minutes (user 710.2, sys 3.9) and ended SIGNOFF OPEN: 321 unit
tests passed in 169 s, spec 47 of 66 items in 5344 s, faults 3 of 3 in 1003 s. The tt loop
bench's whole-transistor settling run first met 10 ppm at its check at 1.025 us (7.02 ppm,
1.22 ps, 3790 CPU s). That is far over the 75 minutes that land with margin and near the 120
past which nothing lands. An earlier fresh-clone run of a rework of the closed-loop runs
(2c34177) took 107 minutes and ended SIGNOFF FAIL, so that rework was withdrawn (see
doc/failures.md).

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
From `signoff run signoff/flam.toml` (signoff 1.6c), finished 2026-12-25 21:50 UTC on commit fd6c8ad: verdict SIGNOFF OPEN. Every figure is from schematic-level transistors or from the model, as its row says.

| row | figure | limit | worst | at | status |
|---|---|---|---|---|---|
| lock_typical | loop.transistor_settled | >= 1  | 1 | tt | pass |
| lock_corners | loop.settled | >= 1  | 1 | tt | pass |
| loop_freq | loop.freq_err_ppm | <= 10 ppm | 9.189 ppm | ss_hot | pass |
| loop_count | loop.count_ok | >= 1  | 1 | tt | pass |
| loop_sign | loop.sign_ok | >= 1  | 0 | tt | fail |
| model_match | loop.step_err_pct | <= 20 % |  |  | fail |
| bandwidth_low | model.bw_min_mhz | >= 2.8 MHz | 2.295 MHz | ff_hot | fail |
| bandwidth_high | model.bw_max_mhz | <= 5.2 MHz | 5.933 MHz | ss_cold | fail |
| phase_margin | model.pm_min_deg | >= 55 deg | 51.66 deg | ss_cold | fail |
| lock_time | model.lock_us | <= 5 us | 8 us | ss_hot | fail |
| lock_freq | model.freq_err_ppm | <= 10 ppm |  |  | fail |
| jitter | model.jitter_ps | <= 10 ps | 6.749 ps | ss_cold | pass |
| jitter_stretch | model.jitter_ps | <= 8 ps | 6.749 ps | ss_cold | not run (stretch) |
| spurs | model.spur_dbc | <= -35 dBc | -55.66 dBc | ff_cold | pass |
| div_headroom | model.div_headroom_pct | >= 10 % | 25 % | tt | pass |
| range_low | vco.f_low_ghz | <= 4 GHz | 3.634 GHz | ff_hot | pass |
| range_high | vco.f_high_ghz | >= 6 GHz | 6.587 GHz | ss_cold | pass |
| band_overlap | vco.overlap_min_pct | >= 20 % | 27.58 % | ss_hot | pass |
| duty_low | buf.duty_min_pct | >= 46 % | 47.99 % | ff_cold | pass |
| duty_high | buf.duty_max_pct | <= 54 % | 52.15 % | tt | pass |
| duty_samples | buf.samples | >= 20  | 14 | ss_cold | fail |
| mismatch_sigma | buf.vt_sigma_mv | >= 14 and <= 16 mV | 14.81 mV | tt | pass |
| power | power.total_mw | <= 60 mW | 1.334 mW | tt | pass |
| bias_startup | bias.startup_ns | <= 200 ns | 107.8 ns | ss_hot | pass |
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
| div_ratios | div.ratio_errors | <= 0  | 0 | tt | pass |
| div_reach | div.headroom_pct | >= 10 % | 25 % | tt | pass |
| pump_mismatch_sampled | pump_mc.mismatch_worst_pct | <= 3 % | 19.33 % | tt | fail |
| vmon_low_trip_min | vmon.low_trip_min_frac | >= 0.26  | 0.2337 | ss_cold | fail |
| vmon_low_trip_max | vmon.low_trip_max_frac | <= 0.34  | 0.3347 | ss_hot | pass |
| vmon_high_trip_min | vmon.high_trip_min_frac | >= 0.66  | 0.6772 | ss_hot | pass |
| vmon_high_trip_max | vmon.high_trip_max_frac | <= 0.74  | 0.7301 | ss_hot | pass |
| vmon_hysteresis | vmon.hysteresis_min_mv | >= 8 mV | 11.58 mV | ff_hot | pass |
| vmon_chatter | vmon.chatter | <= 0  | 0 | tt | pass |
| vmon_samples | vmon.samples | >= 20  | 20 | tt | pass |
| vmon_sigma | vmon.vt_sigma_mv | >= 14 and <= 16 mV | 14.71 mV | tt | pass |
| vmon_off | vmon.off_output_max_v | <= 0.05 V | 0.0001787 V | ss_hot | pass |
| vmon_current | vmon.supply_ua | <= 10 uA | 9.479 uA | ff_hot | pass |
| pfd_min_pulse | pump.pfd_min_pulse_ps | >= 40 and <= 80 ps | 43.8 ps | ff_cold | pass |
| pump_mismatch | pump.mismatch_max_pct | <= 3 % | 1.345 % | ss_hot | pass |
| pump_mismatch_edge | pump.mismatch_0v5_pct | <= 10 % | 5.58 % | ss_hot | pass |
| pump_leak | pump.leak_na | <= 10 nA | 7.534 nA | ss_hot | pass |
| vco_fixed_settle | vco.fixed_settle_ns | <= 200 ns | 207.9 ns | ss_hot | fail |
| vco_close_step | vco.close_step_ppm | <= 1000 ppm | 158.2 ppm | ss_cold | pass |
| pump_t_off_min | pump_sink.t_off_min_ns | >= 0.6 ns | 0.7981 ns | ss_hot | pass |
| pump_t_off_max | pump_sink.t_off_max_ns | <= 1.2 ns | 0.9313 ns | ss_cold | pass |
| bias_currents | bias.current_err_max_pct | <= 3 % | 0.5906 % | ss_hot | pass |
| bias_levels | bias.level_err_max_pct | <= 1 % | 2.334e-05 % | ss_hot | pass |
| lf_cal_settle | lf.cal_settle_max_ns | <= 20 ns | 19.14 ns | ss_cold | pass |
| lf_cal_error | lf.cal_error_max_mv | <= 1 mV | 0.3315 mV | ff_cold | pass |
| bias_iu_spread | bias_mc.iu_spread_pct | <= 12 % | 10.66 % | ss_cold | pass |
| bias_ring_spread | bias_mc.ring_spread_pct | <= 12 % | 8.269 % | ss_cold | pass |
| bias_settled | bias_mc.settled | >= 20  | 20 | tt | pass |
| bias_mc_samples | bias_mc.samples | >= 20  | 20 | tt | pass |
| bias_mc_sigma | bias_mc.vt_sigma_mv | >= 14 and <= 16 mV | 14.84 mV | tt | pass |
<!-- end of results table -->

In that run the whole-transistor settling run at tt (row lock_typical) stopped after two checks
40 ns apart under the limits: 7.02 ppm and 1.22 ps of hold on block means, with the modulator
acting at N = 20 + 1/3. The settling runs with the fitted ring and divider reached 7.35 ppm at
ss_cold, 9.19 at ss_hot, 6.64 at ff_hot and 6.14 at ff_cold, and every ten-cycle count on
transistors matched its ratios at every corner. The sign check passed at ff_hot only: at the
other corners the cycle nearest the locked phase carried the wrong sign. model_match read 20.58 %
at tt and has no figure at the other corners (blank above).
`signoff/pending` says what stays open and why.
