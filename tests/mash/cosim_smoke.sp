* flam_mash in ngspice through d_cosim: PULSE clock in, d out through bridges
*
* Runs in a folder that holds flam_mash_cosim.vvp, compiled from benches/cosim/flam_mash_cosim.sv
* and rtl/flam_mash.sv (test_mash.py builds it for N = 16, K = 1, M = 3). Prints d_<j> = value,
* the ratio 2 ns after the j-th rising clock edge (j from 1).

* Clock: 250 MHz with 20 ps edges through 1 kOhm. The reset pulse rises after time 0 because
* d_cosim starts its inputs at 0 and passes on only changes.
Vclk clk_source 0 PULSE(0 0.7 2n 20p 20p 1.98n 4n)
Rclk clk_source clk 1k
Cclk clk 0 2f
Vrst rst 0 PWL(0 0 0.2n 0 0.22n 0.7 1n 0.7 1.02n 0)

* Bridges and the modulator. d_cosim's delay stands for the logic's clock to d time,
* inside the divider's 0.3 to 1.0 ns window. Every bridge delay is set.
Ain [clk rst] [clk_digital rst_digital] to_digital
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
Amash [clk_digital rst_digital] [d4_digital d3_digital d2_digital d1_digital d0_digital] mash
.model mash d_cosim(simulation="ivlng" sim_args=["flam_mash_cosim.vvp"] delay=500p)
Aout [d4_digital d3_digital d2_digital d1_digital d0_digital] [d4 d3 d2 d1 d0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=20p t_fall=20p)

* Loads of about one inverter gate each
C0 d0 0 1f
C1 d1 0 1f
C2 d2 0 1f
C3 d3 0 1f
C4 d4 0 1f

.control
set num_threads=1
tran 4n 120n 0 5p
linearize v(d0) v(d1) v(d2) v(d3) v(d4)
let ratio = (v(d0) gt 0.35) + 2 * (v(d1) gt 0.35) + 4 * (v(d2) gt 0.35) + 8 * (v(d3) gt 0.35) + 16 * (v(d4) gt 0.35)
let j = 1
while j < length(ratio)
  let value = ratio[j]
  echo d_$&j = $&value
  let j = j + 1
end
.endc

.end
