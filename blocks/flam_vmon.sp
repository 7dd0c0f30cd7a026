* Flam window comparators: low while vtune is below vwl, high while it is above vwh
.subckt flam_vmon vdd vss en vtune vwl vwh low high
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* bias
* Units of about 0.5 uA fed from en, so nothing flows while en is low. Every current source
* stands on 0.1 V of resistor, which keeps a 15 mV offset to about 10 % of its current.
Rref en nbias {840k*rscale}
Nnref nbias nbias nref_s vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rnref nref_s vss {200k*rscale}
Nncopy pbias nbias ncopy_s vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rncopy ncopy_s vss {200k*rscale}
Npref pbias pbias pref_s vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rpref vdd pref_s {200k*rscale}

* enable
Npoff pbias en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nenb_p enb en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nenb_n enb en vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* low comparator
* lvt PMOS pair with a 2 uA tail, for an input near 0.2 V
Nlow_tail1 low_tail pbias low_tail_s vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_tail2 low_tail pbias low_tail_s vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_tail3 low_tail pbias low_tail_s vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_tail4 low_tail pbias low_tail_s vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_tail vdd low_tail_s {50k*rscale}
* eight devices a side average the offsets to 5.3 mV a side
Nlow_in1 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in2 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in3 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in4 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in5 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in6 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in7 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in8 low_a vtune low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref1 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref2 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref3 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref4 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref5 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref6 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref7 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref8 low_b vwl low_tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* slvt mirror on 50 mV of resistor: the most that leaves the pair saturated at ss_hot
Nlow_diode1 low_a low_a low_da vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_diode2 low_a low_a low_da vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_da low_da vss {50k*rscale}
Nlow_mirror1 low_b low_a low_db vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_mirror2 low_b low_a low_db vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_db low_db vss {50k*rscale}
* second stage, a copy of the mirror at the same current, so no systematic offset
Nlow_gain1 low_stage low_b low_gs vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_gain2 low_stage low_b low_gs vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_gs low_gs vss {50k*rscale}
Nlow_source1 low_stage pbias low_ss vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_source2 low_stage pbias low_ss vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_ss vdd low_ss {100k*rscale}
* 50 fF slows the regeneration: with less, the kit's devices stall the step ("timestep too
* small") as the hysteresis current changes sides, at some corner or other.
Clow_stage low_stage vss {50f*cscale}
Nlow_off low_stage enb vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* hysteresis
* About 0.3 uA steered to the side that holds the present state. We sized it for 2 n UT
* dI/Itail either way, 14 mV in all at 25 C; the vmon bench reads about 34 mV at tt on the
* nominal block, the slow sweep's delay included. The switches take the slow stage node,
* not the outputs, whose edges stall the step too.
Nlow_hyst low_hyst pbias low_hs vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_hs vdd low_hs {300k*rscale}
Nlow_to_b low_b low_stage low_hyst vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_to_a low_a low_stage low_hyst vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* output
* 10 fF on each inverter: with only its own junctions and wire, a gate driven from the slow
* stage node stalls the kit's step as it crosses.
Clow_inv low_inv vss {10f*cscale}
Clow_out low vss {10f*cscale}
Nlow_inv_p low_inv low_stage vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_inv_n low_inv low_stage vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_out_p low low_inv vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nlow_out_n low low_inv vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* high comparator
* rvt NMOS pair with a 2 uA tail, for an input near 0.5 V
Nhigh_tail1 high_tail nbias high_tail_s vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_tail2 high_tail nbias high_tail_s vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_tail3 high_tail nbias high_tail_s vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_tail4 high_tail nbias high_tail_s vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_tail high_tail_s vss {50k*rscale}
Nhigh_in1 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in2 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in3 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in4 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in5 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in6 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in7 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in8 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref1 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref2 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref3 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref4 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref5 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref6 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref7 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref8 high_b vwh high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* slvt mirror with its diode on the reference side, so that high follows vtune
Nhigh_diode1 high_b high_b high_db vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_diode2 high_b high_b high_db vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_db vdd high_db {100k*rscale}
Nhigh_mirror1 high_a high_b high_da vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_mirror2 high_a high_b high_da vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_da vdd high_da {100k*rscale}
* second stage
Nhigh_gain1 high_stage high_a high_gs vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_gain2 high_stage high_a high_gs vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_gs vdd high_gs {100k*rscale}
Nhigh_sink1 high_stage nbias high_ks vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_sink2 high_stage nbias high_ks vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_ks high_ks vss {100k*rscale}
Chigh_stage high_stage vss {50f*cscale}
Nhigh_off high_stage enb vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_hold high_a en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* hysteresis
Nhigh_hyst high_hyst nbias high_hs vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_hs high_hs vss {300k*rscale}
Nhigh_to_b high_b high_stage high_hyst vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_to_a high_a high_stage high_hyst vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* output
Chigh_inv high_inv vss {10f*cscale}
Chigh_out high vss {10f*cscale}
Nhigh_inv_p high_inv high_stage vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_inv_n high_inv high_stage vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_out_p high high_inv vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nhigh_out_n high high_inv vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* wire loads
Cw_nbias nbias vss {cwire}
Cw_nref_s nref_s vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_ncopy_s ncopy_s vss {cwire}
Cw_pref_s pref_s vss {cwire}
Cw_enb enb vss {cwire}
Cw_low_tail low_tail vss {cwire}
Cw_low_tail_s low_tail_s vss {cwire}
Cw_low_a low_a vss {cwire}
Cw_low_b low_b vss {cwire}
Cw_low_da low_da vss {cwire}
Cw_low_db low_db vss {cwire}
Cw_low_stage low_stage vss {cwire}
Cw_low_gs low_gs vss {cwire}
Cw_low_ss low_ss vss {cwire}
Cw_low_hyst low_hyst vss {cwire}
Cw_low_hs low_hs vss {cwire}
Cw_low_inv low_inv vss {cwire}
Cw_high_tail high_tail vss {cwire}
Cw_high_tail_s high_tail_s vss {cwire}
Cw_high_a high_a vss {cwire}
Cw_high_b high_b vss {cwire}
Cw_high_db high_db vss {cwire}
Cw_high_da high_da vss {cwire}
Cw_high_stage high_stage vss {cwire}
Cw_high_gs high_gs vss {cwire}
Cw_high_ks high_ks vss {cwire}
Cw_high_hyst high_hyst vss {cwire}
Cw_high_hs high_hs vss {cwire}
Cw_high_inv high_inv vss {cwire}
.ends flam_vmon
