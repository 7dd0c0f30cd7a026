* Flam window comparators: low while vtune is below vwl, high while it is above vwh
.subckt flam_vmon vdd vss en vtune vwl vwh low high
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* enable
* Every stage returns its current through one switch, so nothing flows with en low and the
* stages' nodes float up towards vdd, which holds both outputs low. The switch's gate is
* filtered: a hard edge on vgnd stalled the kit's step at ff_cold.
Ren en en_gate {1Meg*rscale}
Cen en_gate vss {10f*cscale}
Nswitch vgnd en_gate vss vss nmos_lvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Cvgnd vgnd vss {10f*cscale}

* low comparator
* PMOS pair on a resistor tail (1.25 uA at tt) for an input near 0.21 V. Twelve unit devices a
* side average 15 mV offsets to 6.1 mV between the sides. Resistor loads carry no offset;
* their 0.17 V drop at tt (a gain near 5.5) is the most that keeps the pair saturated at ff_hot.
Rlow_tail vdd low_tail {190k*rscale}
Nlow_in1 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in2 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in3 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in4 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in5 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in6 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in7 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in8 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in9 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in10 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in11 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_in12 low_a vtune low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref1 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref2 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref3 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref4 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref5 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref6 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref7 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref8 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref9 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref10 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref11 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_ref12 low_b low_ref low_tail vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_a low_a vgnd {265k*rscale}
Rlow_b low_b vgnd {265k*rscale}
* 3.2 ns on each side filters the pump's ripple, which otherwise made the outputs chatter
Clow_a low_a vss {12f*cscale}
Clow_b low_b vss {12f*cscale}
* second stage
* Its load sits on the side that conducts while vtune is low, so low_stage rests at vss
* in the window. Tail and load are sized so that the inverter's threshold is crossed with
* about half the tail current on the load at every corner.
Rlow_tail2 vdd low_tail2 {225k*rscale}
Nlow_gain1 low_stage low_b low_tail2 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_gain2 low_stage low_b low_tail2 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_other1 vgnd low_a low_tail2 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_other2 vgnd low_a low_tail2 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlow_stage low_stage vss {625k*rscale}
Clow_stage low_stage vss {3f*cscale}
* output
* low_stage swings only up to the second stage's tail (about 0.5 V), so the first inverter
* is skewed to a threshold near 0.3 V. 10 fF on each inverter output keeps the kit's
* step from stalling as they switch.
Nlow_mid_p low_mid low_stage vdd vdd pmos_sram nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nlow_mid_n low_mid low_stage vss vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Clow_mid low_mid vss {10f*cscale}
Nlow_out_p low low_mid vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlow_out_n low low_mid vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Clow_out low vss {10f*cscale}
* hysteresis
* The output pulls the reference gates through a divider whose middle, with the output at
* half the supply, is vwl itself. Each state then moves low_ref by 0.0182*0.3 of vdd, so the
* trips sit 7.6 mV apart at 0.7 V, in proportion to vdd and free of temperature. flam_bias's
* string adds 14.7 kOhm to Rlow_series, which the bench's copy of it includes.
Rlow_series vwl low_ref {100k*rscale}
Rlow_hyst low low_ref {9.0Meg*rscale}
Rlow_centre low_ref vss {13.5Meg*rscale}

* high comparator
* NMOS pair for an input near 0.49 V, sized by the same rules
Rhigh_tail high_tail vgnd {180k*rscale}
Nhigh_in1 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in2 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in3 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in4 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in5 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in6 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in7 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in8 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in9 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in10 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in11 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_in12 high_a vtune high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref1 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref2 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref3 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref4 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref5 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref6 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref7 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref8 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref9 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref10 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref11 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_ref12 high_b high_ref high_tail vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_a vdd high_a {290k*rscale}
Rhigh_b vdd high_b {290k*rscale}
Chigh_a high_a vss {12f*cscale}
Chigh_b high_b vss {12f*cscale}
* second stage, its load on the side that conducts while vtune is high
Rhigh_tail2 high_tail2 vgnd {240k*rscale}
Nhigh_gain1 high_stage high_b high_tail2 vss nmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_gain2 high_stage high_b high_tail2 vss nmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_other1 vdd high_a high_tail2 vss nmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_other2 vdd high_a high_tail2 vss nmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rhigh_stage vdd high_stage {455k*rscale}
Chigh_stage high_stage vss {3f*cscale}
* output
* high_stage swings down only to the second stage's tail (about 0.25 V), so the first
* inverter's threshold is skewed up to about 0.45 V. The port is buffered after the node that
* drives the hysteresis, so the hysteresis has taken hold before the port switches; with the
* port itself driving it, the ripple made the port cross twice at ff.
Nhigh_true_p high_true high_stage vdd vdd pmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nhigh_true_n high_true high_stage vss vss nmos_sram nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Chigh_true high_true vss {10f*cscale}
* hysteresis, from the complement, through a divider centred on vwh
Nhigh_back_p high_back high_true vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_back_n high_back high_true vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Chigh_back high_back vss {10f*cscale}
Rhigh_series vwh high_ref {100k*rscale}
Rhigh_hyst high_back high_ref {9.0Meg*rscale}
Rhigh_centre vdd high_ref {13.5Meg*rscale}
* port
Nhigh_out_p high high_back vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhigh_out_n high high_back vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Chigh_out high vss {10f*cscale}

* wire loads
Cw_en_gate en_gate vss {cwire}
Cw_vgnd vgnd vss {cwire}
Cw_low_tail low_tail vss {cwire}
Cw_low_a low_a vss {cwire}
Cw_low_b low_b vss {cwire}
Cw_low_ref low_ref vss {cwire}
Cw_low_tail2 low_tail2 vss {cwire}
Cw_low_stage low_stage vss {cwire}
Cw_low_mid low_mid vss {cwire}
Cw_high_tail high_tail vss {cwire}
Cw_high_a high_a vss {cwire}
Cw_high_b high_b vss {cwire}
Cw_high_ref high_ref vss {cwire}
Cw_high_tail2 high_tail2 vss {cwire}
Cw_high_stage high_stage vss {cwire}
Cw_high_back high_back vss {cwire}
Cw_high_true high_true vss {cwire}
.ends flam_vmon
