* Flam bias: reference string, beta multiplier and two vmid/R current sinks
.subckt flam_bias vdd vss en iu_cp iu_ring vlo vmid vhi vwl vwh

* reference string
* Seventy units of 1 kOhm, 10 uA at 0.7 V, always on. Taps at 10, 20, 21, 35, 49 and 50 units.
Rtop vdd vhi {20k*rscale}
Rhigh vhi vwh {1k*rscale}
Rupper vwh vmid {14k*rscale}
Rlower vmid vwl {14k*rscale}
Rlow vwl vlo {1k*rscale}
Rseventh vlo seventh {10k*rscale}
Rbottom seventh vss {10k*rscale}
* 1 pF: 9 ns with the 8.6 kOhm tap, filters string noise into both sinks
Cseventh seventh vss {1p*cscale}
Cw_seventh seventh vss {cwire}

* beta multiplier
* About 2 uA, only for the amplifiers' tails and second stages.
Npdiode pbias pbias vdd vdd pmos_rvt nfin=2
Npmirror nbias pbias vdd vdd pmos_rvt nfin=2
Nndiode nbias nbias vss vss nmos_rvt nfin=1
* 4 fins: ratio 4 against Nndiode
Nnwide pbias nbias degen vss nmos_rvt nfin=4
Rbeta degen vss {24k*rscale}
* Holds pbias at the supply through a ramp, so the multiplier stays in its zero-current
* state until the start-up device pulls it out.
Cpbias vdd pbias {20f*cscale}
Cw_pbias pbias vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_degen degen vss {cwire}

* start-up
* start follows en through 1 MOhm until Nsense, carrying the multiplier's current, pulls it
* to about 20 mV.
Rstart en start {1Meg*rscale}
Nsense start nbias vss vss nmos_rvt nfin=1
* 1 fin: pulls pbias off the supply in a few ns
Nstart pbias start vss vss nmos_rvt nfin=1
Cw_start start vss {cwire}

* enable
Npoff pbias en vdd vdd pmos_rvt nfin=1
Ninvp enb en vdd vdd pmos_rvt nfin=1
Ninvn enb en vss vss nmos_rvt nfin=1
Cw_enb enb vss {cwire}

* pump sink
* The pump's input sits as low as 0.2 V, so vmid cannot stand across R below it. VDD/7 is
* forced across 2R/7 (25 kOhm) instead, which is the same vmid/R.
* 2 fins: about 1 uA a side, the pair saturated down to 0.665 V
Nctail cp_tail pbias vdd vdd pmos_rvt nfin=2
Ncsense cp_first cp_sense cp_tail vdd pmos_rvt nfin=2
Ncref cp_out seventh cp_tail vdd pmos_rvt nfin=2
* slvt loads: keep the pair's drains 0.17 V below its sources
Ncdiode cp_first cp_first vss vss nmos_slvt nfin=1
Ncload cp_out cp_first vss vss nmos_slvt nfin=1
* same current density as the loads, so the first stage has no systematic offset
Ncgain cp_gate cp_out vss vss nmos_slvt nfin=1
Ncsource cp_gate pbias vdd vdd pmos_rvt nfin=1
* 50 fF with 30 kOhm against the right-half-plane zero: 85 deg or more at every corner
Cccomp cp_out cp_null {50f*cscale}
Rcnull cp_null cp_gate {30k*rscale}
* 2 fins: 4 uA with 0.11 V across it at the pump's lowest input
Ncsink iu_cp cp_gate cp_sense vss nmos_rvt nfin=2
Rcsense cp_sense vss {25k*rscale}
Ncoff cp_gate enb vss vss nmos_rvt nfin=1
Cw_cp_tail cp_tail vss {cwire}
Cw_cp_first cp_first vss {cwire}
Cw_cp_out cp_out vss {cwire}
Cw_cp_null cp_null vss {cwire}
Cw_cp_gate cp_gate vss {cwire}
Cw_cp_sense cp_sense vss {cwire}

* ring sink
* VDD/7 across 2R'/7 (10 kOhm), the same as the pump sink but for 10 uA
Nrtail ring_tail pbias vdd vdd pmos_rvt nfin=2
Nrsense ring_first ring_sense ring_tail vdd pmos_rvt nfin=2
Nrref ring_out seventh ring_tail vdd pmos_rvt nfin=2
Nrdiode ring_first ring_first vss vss nmos_slvt nfin=1
Nrload ring_out ring_first vss vss nmos_slvt nfin=1
Nrgain ring_gate ring_out vss vss nmos_slvt nfin=1
Nrsource ring_gate pbias vdd vdd pmos_rvt nfin=1
Crcomp ring_out ring_null {50f*cscale}
Rrnull ring_null ring_gate {30k*rscale}
* 4 fins: 12 uA at ff with 0.1 V across it at the ring's lowest input
Nrsink iu_ring ring_gate ring_sense vss nmos_rvt nfin=4
Rrsense ring_sense vss {10k*rscale}
Nroff ring_gate enb vss vss nmos_rvt nfin=1
Cw_ring_tail ring_tail vss {cwire}
Cw_ring_first ring_first vss {cwire}
Cw_ring_out ring_out vss {cwire}
Cw_ring_null ring_null vss {cwire}
Cw_ring_gate ring_gate vss {cwire}
Cw_ring_sense ring_sense vss {cwire}

.ends flam_bias
