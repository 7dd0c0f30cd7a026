* Flam ring oscillator: current-starved three-stage ring with a 5-bit capacitor bank
.subckt flam_vco vdd vss en close vtune iu_ring b0 b1 b2 b3 b4 p1 p2 p3
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* enable
* 1 fin: drives only gates
Nen_p en_n en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nen_n en_n en vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* reference input, 10 uA sunk by the bias
* 0.1 V across the source resistors cuts the mirror's threshold mismatch about three times
Rin vdd in_src {10k*rscale}
* slvt, 8 fins stacked: the pin sits near 0.34 V (0.28 V at ss_cold), above the sink's 0.2 V
Nin_top in_mid iu_ring in_src vdd pmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nin_bot iu_ring iu_ring in_mid vdd pmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}

* disabled: input and filter driver pulled to vdd, so the filter starts empty at enable
Nin_off iu_ring en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndrv_off drv en vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* filter driver: the input diode scaled 32 times in current and fins
* The filter capacitor hangs on this diode while close is low, and its 1/gm (about 0.4 kOhm
* with the source resistor) charges 22 pF within the bias wait. It stays on while locked, so
* the mirror gate's DC level is the same in both states and nothing drifts in after close.
Rsc vdd sc_src {312.5*rscale}
Nsc_top sc_mid iu_ring sc_src vdd pmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
Nsc_bot nd iu_ring sc_mid vdd pmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
* 320 uA, 0.1 V on each 312.5 Ohm; slvt keeps nd near the input pin's level
Nnd_bot nd nd nd_mid vss nmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
Nnd_top nd_mid nd nd_src vss nmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
Rnd nd_src vss {312.5*rscale}
Nnm_bot drv nd nm_mid vss nmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
Nnm_top nm_mid nd nm_src vss nmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
Rnm nm_src vss {312.5*rscale}
Rdrv vdd drv_src {312.5*rscale}
Ndrv_top drv_mid drv drv_src vdd pmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}
Ndrv_bot drv drv drv_mid vdd pmos_slvt nfin=256 adej={jarea(256)} asej={jarea(256)} pdej={jperim(256)} psej={jperim(256)}

* filter on the fixed mirror's gate
* The pole is 72 kHz at nominal RC, 100 kHz at ff (RC x0.72), where a 2.8 MHz loop keeps about
* 5 % of the white noise's rms. The 36 nV/sqrt(Hz) that gave 24.3 ps is 78 kOhm's thermal
* noise at 25 C; 100 kOhm at 125 C is 1.3 times that voltage, and 5 % of it is about 1.6 ps,
* which with the bias's filtered share keeps this path near 2 ps.
Rfilt drv fix_gate {100k*rscale}
* 22 pF follows from the pole and R
Cfilt fix_gate vdd {22p*cscale}
* bypass while close is low, open while locked
* 96 fins a side: about 0.1 kOhm, a quarter of the driver's 1/gm. Complementary, so most of
* their channel charge cancels, and 22 pF makes what is left a few microvolts.
Nclose_p close_n close vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nclose_n close_n close vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nbyp_n drv close_n fix_gate vss nmos_slvt nfin=96 adej={jarea(96)} asej={jarea(96)} pdej={jperim(96)} psej={jperim(96)}
Nbyp_p drv close fix_gate vdd pmos_slvt nfin=96 adej={jarea(96)} asej={jarea(96)} pdej={jperim(96)} psej={jperim(96)}

* fixed current into the summing diode
* 4 x the input: 40 uA
Rfix vdd fix_src {2.5k*rscale}
Nfix_top fix_mid fix_gate fix_src vdd pmos_slvt nfin=32 adej={jarea(32)} asej={jarea(32)} pdej={jperim(32)} psej={jperim(32)}
Nfix_bot nsum fix_gate fix_mid vdd pmos_slvt nfin=32 adej={jarea(32)} asej={jarea(32)} pdej={jperim(32)} psej={jperim(32)}

* tuning current, 7 uA at vtune = 0.35 V
* slvt so that it conducts over 0.2 to 0.5 V at every corner
Ntune tune_diode vtune tune_src vss nmos_slvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* 18 kOhm sets Kvco/f to about 0.5 /V at tt
Rtune tune_src tune_off {18k*rscale}
* 8 fins: about 200 Ohm in series with Rtune
Ntune_en tune_off en vss vss nmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
* lvt diode holds the tuning drain near 0.4 V, clear of the triode edge up to vtune = 0.5 V
Ntd_top tune_mid tune_diode vdd vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Ntd_bot tune_diode tune_diode tune_mid vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Ntc_top tcopy_mid tune_diode vdd vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Ntc_bot nsum tune_diode tcopy_mid vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}

* summing diode and its copy into the PMOS bias
* 16 fins stacked, 47 uA: 56 mV on each 1.2 kOhm halves the mismatch of the stage mirrors
* slvt keeps nsum near 0.35 V, so the PMOS copies into it stay saturated
Nns_bot nsum nsum nsum_mid vss nmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
Nns_top nsum_mid nsum ns_src vss nmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
Rns ns_src vss {1.2k*rscale}
Nnc_bot psum nsum ncopy_mid vss nmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
Nnc_top ncopy_mid nsum nc_src vss nmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
Rnc nc_src vss {1.2k*rscale}
Rps vdd ps_src {1.2k*rscale}
Nps_top psum_mid psum ps_src vdd pmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
Nps_bot psum psum psum_mid vdd pmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}

* bias off while disabled
* 8 fins: holds nsum below 50 mV against the fixed current should the bias stay on
Noff_p psum en vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Noff_n nsum en_n vss vss nmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}

* stage 1, p3 to p1
* starve devices 384 fins stacked on 50 Ohm, 24 x the bias diodes: 1.1 mA at most
Rs1_p vdd s1_psrc {50*rscale}
Ns1_p1 s1_ptop psum s1_psrc vdd pmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns1_p2 s1_pbot psum s1_ptop vdd pmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
* inverter 192 fins, rvt: the starve devices set most of the current
Ns1_pi p1 p3 s1_pbot vdd pmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Ns1_ni p1 p3 s1_nbot vss nmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Ns1_n2 s1_nbot nsum s1_ntop vss nmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns1_n1 s1_ntop nsum s1_nsrc vss nmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Rs1_n s1_nsrc vss {50*rscale}

* stage 2, p1 to p2
Rs2_p vdd s2_psrc {50*rscale}
Ns2_p1 s2_ptop psum s2_psrc vdd pmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns2_p2 s2_pbot psum s2_ptop vdd pmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns2_pi p2 p1 s2_pbot vdd pmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Ns2_ni p2 p1 s2_nbot vss nmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Ns2_n2 s2_nbot nsum s2_ntop vss nmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns2_n1 s2_ntop nsum s2_nsrc vss nmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Rs2_n s2_nsrc vss {50*rscale}

* stage 3, p2 to p3
Rs3_p vdd s3_psrc {50*rscale}
Ns3_p1 s3_ptop psum s3_psrc vdd pmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns3_p2 s3_pbot psum s3_ptop vdd pmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns3_pi p3 p2 s3_pbot vdd pmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Ns3_ni p3 p2 s3_nbot vss nmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Ns3_n2 s3_nbot nsum s3_ntop vss nmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Ns3_n1 s3_ntop nsum s3_nsrc vss nmos_slvt nfin=384 adej={jarea(384)} asej={jarea(384)} pdej={jperim(384)} psej={jperim(384)}
Rs3_n s3_nsrc vss {50*rscale}

* stopped state: p1 high, p2 low, p3 high
* 1 fin: holds the nodes once the starve devices are off, so the ring restarts from a full swing
Nhold1 p1 en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhold2 p2 en_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhold3 p3 en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* fixed load
* 17 fF sets the fastest band: 6.62 GHz at 0.5 V at ss_cold with the junctions (vco bench,
* transistors). Scaled like the bank, it keeps that band near 1/(RC).
Cfix1 p1 vss {17f*cscale}
Cfix2 p2 vss {17f*cscale}
Cfix3 p3 vss {17f*cscale}

* band bank, bit high = capacitor off
* switch 12 fins a unit of 4 fF
* Each plate has 2 MOhm to vss, so a plate whose switch is off sits at vss, where its switch
* stays off over the whole swing. Without them the operating point fails at ss_cold.
Cb1_0 p1 plate1_0 {4f*cscale}
Nsw1_0 plate1_0 b0 vdd vdd pmos_rvt nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Rpl1_0 plate1_0 vss {2meg*rscale}
Cb1_1 p1 plate1_1 {8f*cscale}
Nsw1_1 plate1_1 b1 vdd vdd pmos_rvt nfin=24 adej={jarea(24)} asej={jarea(24)} pdej={jperim(24)} psej={jperim(24)}
Rpl1_1 plate1_1 vss {2meg*rscale}
Cb1_2 p1 plate1_2 {16f*cscale}
Nsw1_2 plate1_2 b2 vdd vdd pmos_rvt nfin=48 adej={jarea(48)} asej={jarea(48)} pdej={jperim(48)} psej={jperim(48)}
Rpl1_2 plate1_2 vss {2meg*rscale}
Cb1_3 p1 plate1_3 {32f*cscale}
Nsw1_3 plate1_3 b3 vdd vdd pmos_rvt nfin=96 adej={jarea(96)} asej={jarea(96)} pdej={jperim(96)} psej={jperim(96)}
Rpl1_3 plate1_3 vss {2meg*rscale}
Cb1_4 p1 plate1_4 {64f*cscale}
Nsw1_4 plate1_4 b4 vdd vdd pmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Rpl1_4 plate1_4 vss {2meg*rscale}

Cb2_0 p2 plate2_0 {4f*cscale}
Nsw2_0 plate2_0 b0 vdd vdd pmos_rvt nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Rpl2_0 plate2_0 vss {2meg*rscale}
Cb2_1 p2 plate2_1 {8f*cscale}
Nsw2_1 plate2_1 b1 vdd vdd pmos_rvt nfin=24 adej={jarea(24)} asej={jarea(24)} pdej={jperim(24)} psej={jperim(24)}
Rpl2_1 plate2_1 vss {2meg*rscale}
Cb2_2 p2 plate2_2 {16f*cscale}
Nsw2_2 plate2_2 b2 vdd vdd pmos_rvt nfin=48 adej={jarea(48)} asej={jarea(48)} pdej={jperim(48)} psej={jperim(48)}
Rpl2_2 plate2_2 vss {2meg*rscale}
Cb2_3 p2 plate2_3 {32f*cscale}
Nsw2_3 plate2_3 b3 vdd vdd pmos_rvt nfin=96 adej={jarea(96)} asej={jarea(96)} pdej={jperim(96)} psej={jperim(96)}
Rpl2_3 plate2_3 vss {2meg*rscale}
Cb2_4 p2 plate2_4 {64f*cscale}
Nsw2_4 plate2_4 b4 vdd vdd pmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Rpl2_4 plate2_4 vss {2meg*rscale}

Cb3_0 p3 plate3_0 {4f*cscale}
Nsw3_0 plate3_0 b0 vdd vdd pmos_rvt nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Rpl3_0 plate3_0 vss {2meg*rscale}
Cb3_1 p3 plate3_1 {8f*cscale}
Nsw3_1 plate3_1 b1 vdd vdd pmos_rvt nfin=24 adej={jarea(24)} asej={jarea(24)} pdej={jperim(24)} psej={jperim(24)}
Rpl3_1 plate3_1 vss {2meg*rscale}
Cb3_2 p3 plate3_2 {16f*cscale}
Nsw3_2 plate3_2 b2 vdd vdd pmos_rvt nfin=48 adej={jarea(48)} asej={jarea(48)} pdej={jperim(48)} psej={jperim(48)}
Rpl3_2 plate3_2 vss {2meg*rscale}
Cb3_3 p3 plate3_3 {32f*cscale}
Nsw3_3 plate3_3 b3 vdd vdd pmos_rvt nfin=96 adej={jarea(96)} asej={jarea(96)} pdej={jperim(96)} psej={jperim(96)}
Rpl3_3 plate3_3 vss {2meg*rscale}
Cb3_4 p3 plate3_4 {64f*cscale}
Nsw3_4 plate3_4 b4 vdd vdd pmos_rvt nfin=192 adej={jarea(192)} asej={jarea(192)} pdej={jperim(192)} psej={jperim(192)}
Rpl3_4 plate3_4 vss {2meg*rscale}

* wire load
Cw_en_n en_n vss {cwire}
Cw_in_src in_src vss {cwire}
Cw_fix_src fix_src vss {cwire}
Cw_ns_src ns_src vss {cwire}
Cw_nc_src nc_src vss {cwire}
Cw_ps_src ps_src vss {cwire}
Cw_s1_psrc s1_psrc vss {cwire}
Cw_s1_nsrc s1_nsrc vss {cwire}
Cw_s2_psrc s2_psrc vss {cwire}
Cw_s2_nsrc s2_nsrc vss {cwire}
Cw_s3_psrc s3_psrc vss {cwire}
Cw_s3_nsrc s3_nsrc vss {cwire}
Cw_in_mid in_mid vss {cwire}
Cw_fix_mid fix_mid vss {cwire}
Cw_close_n close_n vss {cwire}
Cw_sc_src sc_src vss {cwire}
Cw_sc_mid sc_mid vss {cwire}
Cw_nd nd vss {cwire}
Cw_nd_mid nd_mid vss {cwire}
Cw_nd_src nd_src vss {cwire}
Cw_nm_mid nm_mid vss {cwire}
Cw_nm_src nm_src vss {cwire}
Cw_drv drv vss {cwire}
Cw_drv_src drv_src vss {cwire}
Cw_drv_mid drv_mid vss {cwire}
Cw_fix_gate fix_gate vss {cwire}
Cw_tune_src tune_src vss {cwire}
Cw_tune_off tune_off vss {cwire}
Cw_tune_diode tune_diode vss {cwire}
Cw_tune_mid tune_mid vss {cwire}
Cw_tcopy_mid tcopy_mid vss {cwire}
Cw_nsum nsum vss {cwire}
Cw_nsum_mid nsum_mid vss {cwire}
Cw_ncopy_mid ncopy_mid vss {cwire}
Cw_psum psum vss {cwire}
Cw_psum_mid psum_mid vss {cwire}
Cw_s1_ptop s1_ptop vss {cwire}
Cw_s1_pbot s1_pbot vss {cwire}
Cw_s1_nbot s1_nbot vss {cwire}
Cw_s1_ntop s1_ntop vss {cwire}
Cw_s2_ptop s2_ptop vss {cwire}
Cw_s2_pbot s2_pbot vss {cwire}
Cw_s2_nbot s2_nbot vss {cwire}
Cw_s2_ntop s2_ntop vss {cwire}
Cw_s3_ptop s3_ptop vss {cwire}
Cw_s3_pbot s3_pbot vss {cwire}
Cw_s3_nbot s3_nbot vss {cwire}
Cw_s3_ntop s3_ntop vss {cwire}
Cw_plate1_0 plate1_0 vss {cwire}
Cw_plate1_1 plate1_1 vss {cwire}
Cw_plate1_2 plate1_2 vss {cwire}
Cw_plate1_3 plate1_3 vss {cwire}
Cw_plate1_4 plate1_4 vss {cwire}
Cw_plate2_0 plate2_0 vss {cwire}
Cw_plate2_1 plate2_1 vss {cwire}
Cw_plate2_2 plate2_2 vss {cwire}
Cw_plate2_3 plate2_3 vss {cwire}
Cw_plate2_4 plate2_4 vss {cwire}
Cw_plate3_0 plate3_0 vss {cwire}
Cw_plate3_1 plate3_1 vss {cwire}
Cw_plate3_2 plate3_2 vss {cwire}
Cw_plate3_3 plate3_3 vss {cwire}
Cw_plate3_4 plate3_4 vss {cwire}

.ends flam_vco
