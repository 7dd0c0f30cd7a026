Flam loop filter: calibration settling, R3 switch resistance and leakage

vsupply vdd 0 {vdd}

* levels from the bias string
Xbias vdd 0 vdd iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias
Npump iu_cp iu_cp vdd vdd pmos_rvt nfin=2
Nring iu_ring iu_ring vdd vdd pmos_rvt nfin=4

* cal lines through two kit inverters each
* One line at a time, each handing over to the next at the same edge: hi, lo, hi, mid, lo, mid.
vcal_hi hi_source 0 pwl(0 {vdd} 100n {vdd} 100.02n 0 200n 0 200.02n {vdd} 300n {vdd} 300.02n 0)
vcal_lo lo_source 0 pwl(0 0 100n 0 100.02n {vdd} 200n {vdd} 200.02n 0 400n 0 400.02n {vdd} 500n {vdd} 500.02n 0)
vcal_mid mid_source 0 pwl(0 0 300n 0 300.02n {vdd} 400n {vdd} 400.02n 0 500n 0 500.02n {vdd})
Rcal_hi hi_source hi_in 1k
Rcal_lo lo_source lo_in 1k
Rcal_mid mid_source mid_in 1k
Nhi1p hi_mid hi_in vdd vdd pmos_rvt nfin=2
Nhi1n hi_mid hi_in 0 0 nmos_rvt nfin=2
Nhi2p cal_hi hi_mid vdd vdd pmos_rvt nfin=2
Nhi2n cal_hi hi_mid 0 0 nmos_rvt nfin=2
Nlo1p lo_mid lo_in vdd vdd pmos_rvt nfin=2
Nlo1n lo_mid lo_in 0 0 nmos_rvt nfin=2
Nlo2p cal_lo lo_mid vdd vdd pmos_rvt nfin=2
Nlo2n cal_lo lo_mid 0 0 nmos_rvt nfin=2
Nmid1p mid_mid mid_in vdd vdd pmos_rvt nfin=2
Nmid1n mid_mid mid_in 0 0 nmos_rvt nfin=2
Nmid2p cal_mid mid_mid vdd vdd pmos_rvt nfin=2
Nmid2n cal_mid mid_mid 0 0 nmos_rvt nfin=2
* the drivers' local nets carry their wire load; bare gate nodes of a fraction of a fF stalled
* the step at the cal edges
Cw_hi_in hi_in 0 {cwire}
Cw_lo_in lo_in 0 {cwire}
Cw_mid_in mid_in 0 {cwire}
Cw_hi_mid hi_mid 0 {cwire}
Cw_lo_mid lo_mid 0 {cwire}
Cw_mid_mid mid_mid 0 {cwire}

* filter in calibration, vctrl left to the filter as with the pump idle
Xcal vdd 0 vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi flam_lf
* ring's vtune input: two starve gates
Ntune1 0 vtune 0 0 nmos_rvt nfin=4
Ntune2 0 vtune 0 0 nmos_rvt nfin=4

* filter running, vctrl forced: 1 uA drawn from vtune gives the switch's resistance
vforce force 0 dc 0.35
Xrun vdd 0 force run_tune 0 0 0 vlo vmid vhi flam_lf
Iprobe run_tune 0 1u

* filter running, vctrl forced through an ammeter: the current is all leakage
vleak force leak_ctrl 0
Xleak vdd 0 leak_ctrl leak_tune 0 0 0 vlo vmid vhi flam_lf

.ic v(xcal.c1_top)=0.45 v(vctrl)=0.45 v(vtune)=0

.control
tran 20p 600n 0 20p

* An aborted transient leaves empty windows that would read as settled, and a failed one
* leaves the figures at 1000.
let last = length(time) - 1
let tran_complete = time[last] ge 599n

* settling: last time in each window that vtune is more than 1 mV off its level
let settle = 1000 + 0 * vector(4)
let final = 1000 + 0 * vector(4)
let error = abs(v(vtune) - v(vlo))
let window = (time gt 100n) * (time lt 199n)
let settle[0] = 1e9 * vecmax(time * window * (error gt 1m)) - 100
let final[0] = 1e3 * vecmax(window * (time gt 195n) * error)
let error = abs(v(vtune) - v(vhi))
let window = (time gt 200n) * (time lt 299n)
let settle[1] = 1e9 * vecmax(time * window * (error gt 1m)) - 200
let final[1] = 1e3 * vecmax(window * (time gt 295n) * error)
let error = abs(v(vtune) - v(vmid))
let window = (time gt 300n) * (time lt 399n)
let settle[2] = 1e9 * vecmax(time * window * (error gt 1m)) - 300
let final[2] = 1e3 * vecmax(window * (time gt 395n) * error)
let window = (time gt 500n) * (time lt 599n)
let settle[3] = 1e9 * vecmax(time * window * (error gt 1m)) - 500
let final[3] = 1e3 * vecmax(window * (time gt 595n) * error)
if tran_complete lt 1
  let settle = 1000 + 0 * settle
  let final = 1000 + 0 * final
end
let settle_lo = settle[0]
let settle_hi = settle[1]
let settle_mid_down = settle[2]
let settle_mid_up = settle[3]
let settle_max = vecmax(settle)
let final_max = vecmax(final)
let c1_error = 1e3 * (v(xcal.c1_top)[last] - v(vmid)[last])
echo "tran_complete = $&tran_complete"
echo "cal_lo_settle_ns = $&settle_lo"
echo "cal_hi_settle_ns = $&settle_hi"
echo "cal_mid_down_settle_ns = $&settle_mid_down"
echo "cal_mid_up_settle_ns = $&settle_mid_up"
echo "cal_settle_max_ns = $&settle_max"
let final_lo = final[0]
let final_hi = final[1]
let final_mid_down = final[2]
let final_mid_up = final[3]
echo "cal_lo_error_mv = $&final_lo"
echo "cal_hi_error_mv = $&final_hi"
echo "cal_mid_down_error_mv = $&final_mid_down"
echo "cal_mid_up_error_mv = $&final_mid_up"
echo "cal_error_max_mv = $&final_max"
echo "c1_hold_error_mv = $&c1_error"

* switch and leakage over the tuning range, no cal line high
dc vforce 0.2 0.5 0.01
let dc_complete = length(v(force)) ge 31
let ron = (v(xrun.r3_end) - v(run_tune)) / 1u
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let leak = 1e9 * i(vleak)
let leak_max = vecmax(abs(leak))
echo "dc_complete = $&dc_complete"
echo "switch_ron_max_ohm = $&ron_max"
echo "switch_ron_min_ohm = $&ron_min"
echo "leak_max_na = $&leak_max"
.endc

.end
