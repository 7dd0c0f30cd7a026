* Flam bias: reference string, beta multiplier and two vlo/R current sinks
.subckt flam_bias vdd vss en iu_cp iu_ring vlo vmid vhi vwl vwh
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* reference string
* Seventy units of 1 kOhm, 10 uA at 0.7 V, always on. Taps at 20, 21, 35, 49 and 50 units.
Rtop vdd vhi {20k*rscale}
Rhigh vhi vwh {1k*rscale}
Rupper vwh vmid {14k*rscale}
Rlower vmid vwl {14k*rscale}
Rlow vwl vlo {1k*rscale}
Rbottom vlo vss {20k*rscale}

* beta multiplier
* rvt NMOS for low leakage. About 1 uA at tt, 0.7 at ss_cold and 1.6 at ff_hot; it biases the
* amplifier only, so its spread moves no sink current. Ratio 128 leaves 0.13 to 0.22 V on
* Rbeta, and 0.1 to 0.16 V on each PMOS's degeneration cuts the PMOS pair's offset into the
* ratio about four times. With ratio 64 and rvt PMOS on 100 kOhm, one seed at ss_cold ran at
* a third of its current, the mirror's side at an eighth of the diode's.
Rpdiode vdd pdiode_src {120k*rscale}
Npdiode pbias pbias pdiode_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Rpmirror vdd pmirror_src {120k*rscale}
Npmirror nbias pbias pmirror_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nndiode nbias nbias vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nnwide pbias nbias beta_src vss nmos_rvt nfin=128 adej={jarea(128)} asej={jarea(128)} pdej={jperim(128)} psej={jperim(128)}
Rbeta beta_src vss {160k*rscale}
* Both hold the multiplier in its zero state through the supply ramp, so only the start-up
* device can bring it up.
Cpbias vdd pbias {20f*cscale}
Cnbias nbias vss {50f*cscale}
Cw_pdiode_src pdiode_src vss {cwire}
Cw_pmirror_src pmirror_src vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_beta_src beta_src vss {cwire}

* start-up
* The start node follows en through 4 MOhm until the sense device pulls it to a few mV.
* 8 rvt fins: 2 fins left start at 0.3 V for a weak multiplier at ss_cold, with the start-up
* device and the bleeder partly on, and lvt leaked enough at ff_hot to start it unasked.
Rstart en start {4Meg*rscale}
Nsense start nbias vss vss nmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nstart pbias start vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* While start is high, 200 kOhm on nbias keeps the multiplier's loop gain below one at
* leakage currents, so it can't start by itself at the hot corners. The start-up device's
* kick of about 3 uA overrides it.
Nbleed nbias start bleed vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rbleed bleed vss {200k*rscale}
Cw_start start vss {cwire}
Cw_bleed bleed vss {cwire}

* enable
Npoff pbias en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ninvp enb en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ninvn enb en vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ngoff sink_gate enb vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Cw_enb enb vss {cwire}

* sink amplifier
* One amplifier holds the mean of both sense nodes at vlo. The pump's and ring's pins sit as
* low as 0.28 V, so vlo (0.2 V) is the most the sense resistors can take.
* 2 uA tail, degenerated as the multiplier's diode
Rtail vdd tail_src {60k*rscale}
Ntail tail pbias tail_src vdd pmos_lvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* Twelve lvt units a side: 6 mV of offset at one sigma. lvt keeps the tail saturated at
* ss_cold and the pair's drains clear of triode at ff_hot.
Nin_fb0 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb1 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb2 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb3 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb4 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb5 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb6 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb7 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb8 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb9 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb10 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_fb11 first_ref sense_mean tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref0 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref1 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref2 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref3 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref4 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref5 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref6 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref7 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref8 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref9 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref10 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nin_ref11 first_out vlo tail vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* Load mirror of four slvt units a side on 80 mV of degeneration, which divides their offset
* by about 3.4. Two fins a unit keep the drains low enough at ff_hot.
Nld_ref0 first_ref first_ref ld_ref_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nld_ref1 first_ref first_ref ld_ref_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nld_ref2 first_ref first_ref ld_ref_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nld_ref3 first_ref first_ref ld_ref_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Rld_ref ld_ref_src vss {80k*rscale}
Nld_out0 first_out first_ref ld_out_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nld_out1 first_out first_ref ld_out_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nld_out2 first_out first_ref ld_out_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nld_out3 first_out first_ref ld_out_src vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Rld_out ld_out_src vss {80k*rscale}
* Second stage at the load's density and degeneration, so the first stage balances with no
* systematic offset: 1 uA in 8 fins on 80 kOhm.
Ngain sink_gate first_out gain_src vss nmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Rgain gain_src vss {80k*rscale}
* Bypassed above 2 MHz: the degeneration would cut the stage's gm by 3.4 and bring its
* right-half-plane zero down to 30 MHz.
Cgain gain_src vss {1p*cscale}
Rsource vdd source_src {120k*rscale}
Nsource sink_gate pbias source_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* Miller capacitor with a nulling resistor of three times 1/gm of the second stage
Ccomp first_out comp_null {150f*cscale}
Rnull comp_null sink_gate {100k*rscale}
Cw_tail_src tail_src vss {cwire}
Cw_tail tail vss {cwire}
Cw_sense_mean sense_mean vss {cwire}
Cw_first_ref first_ref vss {cwire}
Cw_first_out first_out vss {cwire}
Cw_ld_ref_src ld_ref_src vss {cwire}
Cw_ld_out_src ld_out_src vss {cwire}
Cw_gain_src gain_src vss {cwire}
Cw_source_src source_src vss {cwire}
Cw_comp_null comp_null vss {cwire}
Cw_sink_gate sink_gate vss {cwire}

* sinks
* Both sinks share the gate at 0.33 uA a fin. Six lvt units each: a sink strays from the
* mean by half the difference of the two groups' offsets, 4.3 mV at one sigma.
Ncp0 iu_cp sink_gate cp_sense vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncp1 iu_cp sink_gate cp_sense vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncp2 iu_cp sink_gate cp_sense vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncp3 iu_cp sink_gate cp_sense vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncp4 iu_cp sink_gate cp_sense vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncp5 iu_cp sink_gate cp_sense vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 50 kOhm is 4R/7 of the pump's 87.5 kOhm, so vlo across it gives vmid/R
Rcp_sense cp_sense vss {50k*rscale}
Nring0 iu_ring sink_gate ring_sense vss nmos_lvt nfin=5 adej={jarea(5)} asej={jarea(5)} pdej={jperim(5)} psej={jperim(5)}
Nring1 iu_ring sink_gate ring_sense vss nmos_lvt nfin=5 adej={jarea(5)} asej={jarea(5)} pdej={jperim(5)} psej={jperim(5)}
Nring2 iu_ring sink_gate ring_sense vss nmos_lvt nfin=5 adej={jarea(5)} asej={jarea(5)} pdej={jperim(5)} psej={jperim(5)}
Nring3 iu_ring sink_gate ring_sense vss nmos_lvt nfin=5 adej={jarea(5)} asej={jarea(5)} pdej={jperim(5)} psej={jperim(5)}
Nring4 iu_ring sink_gate ring_sense vss nmos_lvt nfin=5 adej={jarea(5)} asej={jarea(5)} pdej={jperim(5)} psej={jperim(5)}
Nring5 iu_ring sink_gate ring_sense vss nmos_lvt nfin=5 adej={jarea(5)} asej={jarea(5)} pdej={jperim(5)} psej={jperim(5)}
* 4R/7 of the ring's 35 kOhm
Rring_sense ring_sense vss {20k*rscale}
* The amplifier sees the mean of both sense nodes through equal resistors.
Rmean_cp cp_sense sense_mean {200k*rscale}
Rmean_ring ring_sense sense_mean {200k*rscale}
Cw_cp_sense cp_sense vss {cwire}
Cw_ring_sense ring_sense vss {cwire}

.ends flam_bias
