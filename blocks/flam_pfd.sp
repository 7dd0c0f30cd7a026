* Flam phase-frequency detector: two reset cells, reset through an RC delay, and the sink pulse
.subckt flam_pfd vdd vss en ref fb up upb dn dnb sink sinkb

.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* reference cell
* arm_ref is precharged while ref is low, and up_n falls on the rising edge of ref
Nen_ref en_ref en_n vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Npre_ref pre_ref reset en_ref vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nclk_ref_p arm_ref ref pre_ref vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Narm_ref_off arm_ref en_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Narm_ref_clr arm_ref reset vss vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
* 4 fins: wins over the keeper within 5 ps when the reset arrives, with junction loads
Nset_ref_p up_n arm_ref vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nclk_ref_n up_n ref foot_ref vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nfoot_ref foot_ref arm_ref vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* feedback cell
Nen_fb en_fb en_n vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Npre_fb pre_fb reset en_fb vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nclk_fb_p arm_fb fb pre_fb vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Narm_fb_off arm_fb en_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Narm_fb_clr arm_fb reset vss vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nset_fb_p dn_n arm_fb vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nclk_fb_n dn_n fb foot_fb vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nfoot_fb foot_fb arm_fb vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* reset once both outputs are active
* both_mid is pulled up while up is idle, so that no node is left without a DC path
Nboth_p1 both_n up_first vdd vdd pmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nboth_p2 both_n dn_first vdd vdd pmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nboth_n1 both_n up_first both_mid vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nboth_n2 both_mid dn_first vss vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nboth_keep both_mid up_first vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* The resistor into the next gate sets about 15 ps of the least pulse. It spreads only
* with the resistor, while the gates' part spreads 2:1 from ff_cold to ss_hot.
Rdelay both_n delayed {27k*rscale}
* 4 fins: drives the four clear and precharge gates of both cells
Nreset_p reset delayed vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nreset_n reset delayed vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}

* enable
Nen_p en_n en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nen_n en_n en vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* up outputs
* upb takes two inverters and up a pass gate and one inverter, so both leave up_n together
Nup_first_p up_first up_n vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nup_first_n up_first up_n vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* 4 fins: up to 45 fins of up switch, through the trim pass gates
Nupb_p upb up_first vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nupb_n upb up_first vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nup_pass_n up_pass vdd up_n vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nup_pass_p up_pass vss up_n vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nup_p up up_pass vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nup_n up up_pass vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* cross-coupled pair: up and upb cross mid-supply within 1.2 ps of each other
Nup_tie_p1 up upb vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nup_tie_n1 up upb vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nup_tie_p2 upb up vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nup_tie_n2 upb up vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* keeper: up_n floats while ref is low
Nup_keep_p up_n up_first keep_p vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup_keep_n up_n up_first keep_n vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* dn outputs
Ndn_first_p dn_first dn_n vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn_first_n dn_first dn_n vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndnb_p dnb dn_first vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndnb_n dnb dn_first vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn_pass_n dn_pass vdd dn_n vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn_pass_p dn_pass vss dn_n vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* 4 fins: up to 30 fins of dn switch, through the trim pass gates
Ndn_p dn dn_pass vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn_n dn dn_pass vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn_tie_p1 dn dnb vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn_tie_n1 dn dnb vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn_tie_p2 dnb dn vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn_tie_n2 dnb dn vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn_keep_p dn_n dn_first keep_p vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn_keep_n dn_n dn_first keep_n vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* keepers' weak halves, always on, shared: they also keep the keepers' mid nodes tied
Nkeep_p keep_p vss vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nkeep_n keep_n vdd vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* sink pulse
* slow is precharged while ref is low and falls through R and the gate capacitor once ref rises;
* sinkb stays low until slow crosses the NAND's threshold. A resistor into gate capacitance
* spreads only with rscale, where a drawn capacitor would add cscale's spread.
Nslow_pre slow ref vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nslow_dis slow_foot ref vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rslow slow slow_foot {330k*rscale}
Nslow_cap vss slow vss vss nmos_rvt nfin=48 adej={jarea(48)} asej={jarea(48)} pdej={jperim(48)} psej={jperim(48)}
Nsink_p1 sinkb ref vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_p2 sinkb slow vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_n1 sinkb ref sink_mid vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_n2 sink_mid slow vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_inv_p sink sinkb vdd vdd pmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nsink_inv_n sink sinkb vss vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}

* wire
Cw_en_ref en_ref vss {cwire}
Cw_pre_ref pre_ref vss {cwire}
Cw_arm_ref arm_ref vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_foot_ref foot_ref vss {cwire}
Cw_en_fb en_fb vss {cwire}
Cw_pre_fb pre_fb vss {cwire}
Cw_arm_fb arm_fb vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_foot_fb foot_fb vss {cwire}
Cw_both_n both_n vss {cwire}
Cw_both_mid both_mid vss {cwire}
Cw_delayed delayed vss {cwire}
Cw_reset reset vss {cwire}
Cw_en_n en_n vss {cwire}
Cw_up_first up_first vss {cwire}
Cw_up_pass up_pass vss {cwire}
Cw_dn_first dn_first vss {cwire}
Cw_dn_pass dn_pass vss {cwire}
Cw_keep_p keep_p vss {cwire}
Cw_keep_n keep_n vss {cwire}
Cw_slow slow vss {cwire}
Cw_slow_foot slow_foot vss {cwire}
Cw_sink_mid sink_mid vss {cwire}
.ends flam_pfd
