Flam bias: start-up from a supply ramp, reference levels and sink currents

* supply ramp and enable
* The transient ramps both from 0 V in 10 ns. The dc values are for the operating point with
* enable low that gives the sinks' off current.
vsupply vdd 0 dc {vdd} pwl(0 0 10n {vdd})
venable enable_source 0 dc 0 pwl(0 0 10n {vdd})
Renable enable_source en 1k

Xbias vdd 0 en iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias

* pump and ring inputs: diode-connected PMOS, 2 and 4 fins
vpump vdd pump_source 0
Npump iu_cp iu_cp pump_source vdd pmos_rvt nfin=2
vring vdd ring_source 0
Nring iu_ring iu_ring ring_source vdd pmos_rvt nfin=4

* level loads: comparator and buffer input gates
Nload_vlo 0 vlo 0 0 nmos_rvt nfin=4
Nload_vmid 0 vmid 0 0 nmos_rvt nfin=4
Nload_vhi 0 vhi 0 0 nmos_rvt nfin=4
Nload_vwl 0 vwl 0 0 nmos_rvt nfin=4
Nload_vwh 0 vwh 0 0 nmos_rvt nfin=4

* zero-current state of the beta multiplier and both sinks
.ic v(xbias.pbias)=0 v(xbias.nbias)=0 v(xbias.sink_gate)=0

.csparam rscale_value={rscale}

.control
tran 20p 400n 0 20p

* settled values at the end
let last = length(time) - 1
let supply = v(vdd)[last]
let pump_current = i(vpump)
let ring_current = i(vring)
let pump_final = pump_current[last]
let ring_final = ring_current[last]
let pump_target = v(vmid)[last] / (87.5k * rscale_value)
let ring_target = v(vmid)[last] / (35k * rscale_value)

* start-up: last time either sink is outside 90 to 110 % of its settled value
let pump_out = abs(pump_current - pump_final) gt 0.1 * abs(pump_final)
let ring_out = abs(ring_current - ring_final) gt 0.1 * abs(ring_final)
let startup = 1e9 * vecmax(time * ((pump_out + ring_out) gt 0))
* A sink that never came up has no settled value, so it counts as the whole run.
if pump_final lt 0.5 * pump_target
  let startup = 1e9 * time[last]
end
if ring_final lt 0.5 * ring_target
  let startup = 1e9 * time[last]
end

* level errors against their fractions of the supply
let vlo_error = 100 * (v(vlo)[last] / (supply * 2 / 7) - 1)
let vmid_error = 100 * (v(vmid)[last] / (supply / 2) - 1)
let vhi_error = 100 * (v(vhi)[last] / (supply * 5 / 7) - 1)
let vwl_error = 100 * (v(vwl)[last] / (supply * 3 / 10) - 1)
let vwh_error = 100 * (v(vwh)[last] / (supply * 7 / 10) - 1)
let level_max = abs(vlo_error)
if abs(vmid_error) gt level_max
  let level_max = abs(vmid_error)
end
if abs(vhi_error) gt level_max
  let level_max = abs(vhi_error)
end
if abs(vwl_error) gt level_max
  let level_max = abs(vwl_error)
end
if abs(vwh_error) gt level_max
  let level_max = abs(vwh_error)
end

* sink errors against vmid/R
let pump_ua = 1e6 * pump_final
let ring_ua = 1e6 * ring_final
let pump_error = 100 * (pump_final / pump_target - 1)
let ring_error = 100 * (ring_final / ring_target - 1)
let current_max = abs(pump_error)
if abs(ring_error) gt current_max
  let current_max = abs(ring_error)
end

echo "startup_ns = $&startup"
echo "iu_cp_ua = $&pump_ua"
echo "iu_ring_ua = $&ring_ua"
echo "iu_cp_err_pct = $&pump_error"
echo "iu_ring_err_pct = $&ring_error"
echo "current_err_max_pct = $&current_max"
echo "vlo_err_pct = $&vlo_error"
echo "vmid_err_pct = $&vmid_error"
echo "vhi_err_pct = $&vhi_error"
echo "vwl_err_pct = $&vwl_error"
echo "vwh_err_pct = $&vwh_error"
echo "level_err_max_pct = $&level_max"

* sinks off: operating point with enable low
op
let pump_off = 1e9 * abs(i(vpump))
let ring_off = 1e9 * abs(i(vring))
echo "iu_cp_off_na = $&pump_off"
echo "iu_ring_off_na = $&ring_off"
.endc

.end
