* Flam charge pump: source-switched unit arrays, replica loop on the up bias, offset sink
.subckt flam_cp vdd vss en close sink sinkb up upb dn dnb iu t0 t1 t2 vctrl

.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* A unit is 4 uA: an lvt pair stacked for up, an slvt triple for dn, one fin each. The
* threshold offset is per device, so the arrays are repeated units, never wider fins. Each
* switch carries its units' current only, so every unit sees the same drop.

* enable: the bias, both gate lines and the amplifier go off together
Nen_p en_n en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nen_n en_n en vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Niu_off iu en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nvbp_off vbp en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nvbn_off vbn en_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* input diode and its copy into the dn reference
* slvt: the pin sits at VDD - 0.37 V, where the bias's sink keeps its regulation
Ndiode_s diode_mid iu vdd vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndiode_d iu iu diode_mid vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ncopy_s copy_mid iu vdd vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ncopy_d vbn iu copy_mid vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* dn reference unit, behind a switch that is always on
* slvt: vbn stays near 0.38 V, which leaves the copy 0.3 V
Nnref_sw nref_src vdd vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nnref_1 nref_mid1 vbn nref_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nnref_2 nref_mid2 vbn nref_mid1 vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nnref_3 vbn vbn nref_mid2 vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* replica: four up units against four dn units at vrep
* The amplifier holds vrep at vctrl through vbp, so the up units source what the dn units
* sink at the present vctrl. One switch a unit, so the switches' offsets average too.
Nrep_up_sw0 rep_up_src vss vdd vdd pmos_sram nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nrep_up_sw1 rep_up_src vss vdd vdd pmos_sram nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nrep_up_sw2 rep_up_src vss vdd vdd pmos_sram nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nrep_up_sw3 rep_up_src vss vdd vdd pmos_sram nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nrep_dn_sw0 rep_dn_src vdd vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nrep_dn_sw1 rep_dn_src vdd vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nrep_dn_sw2 rep_dn_src vdd vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nrep_dn_sw3 rep_dn_src vdd vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nrep_up0_s rep_up0 vbp rep_up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up0_d vrep vbp rep_up0 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up1_s rep_up1 vbp rep_up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up1_d vrep vbp rep_up1 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up2_s rep_up2 vbp rep_up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up2_d vrep vbp rep_up2 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up3_s rep_up3 vbp rep_up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_up3_d vrep vbp rep_up3 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn0_s rep_dn0_a vbn rep_dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn0_m rep_dn0_b vbn rep_dn0_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn0_d vrep vbn rep_dn0_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn1_s rep_dn1_a vbn rep_dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn1_m rep_dn1_b vbn rep_dn1_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn1_d vrep vbn rep_dn1_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn2_s rep_dn2_a vbn rep_dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn2_m rep_dn2_b vbn rep_dn2_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn2_d vrep vbn rep_dn2_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn3_s rep_dn3_a vbn rep_dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn3_m rep_dn3_b vbn rep_dn3_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrep_dn3_d vrep vbn rep_dn3_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* replica amplifier
* The first stage works from vctrl = 0.15 to 0.5 V at 0.665 V supply; the second stage lets
* vbp sit wherever the up units need it. Tail and second-stage load come from the input
* diode, and the common-source device runs at the first stage's load density, so the
* systematic offset stays below 1 mV over that range.
Namp_tail amp_tail iu vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* four input devices a side: the offset is the mismatch's largest part at 0.2 and 0.45 V,
* where the stacks' output conductance turns it into current
Namp_in_n0 amp_ref vctrl amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_n1 amp_ref vctrl amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_n2 amp_ref vctrl amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_n3 amp_ref vctrl amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_p0 amp_out vrep amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_p1 amp_out vrep amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_p2 amp_out vrep amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_in_p3 amp_out vrep amp_tail vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_ld_d0 amp_ref amp_ref vss vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_ld_d1 amp_ref amp_ref vss vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_ld_m0 amp_out amp_ref vss vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Namp_ld_m1 amp_out amp_ref vss vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* 8 fins against twice the tail current: the first stage's load density
Namp_cs vbp amp_out vss vss nmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Namp_cs_ld vbp iu vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* Miller compensation: the resistor moves the zero into the left half plane; with the
* capacitor alone the loop rings at about 20 MHz
Rzero amp_out amp_zero {40k*rscale}
Ccomp amp_zero vbp {1p*cscale}
Cvbp vbp vdd {100f*cscale}
* 50 fF on vrep: through the zero resistor the loop otherwise oscillates near 5 GHz in some
* offset samples at ff_cold
Cvrep vrep vss {50f*cscale}
Cvbn vbn vss {500f*cscale}

* fixed group: eight units
* sram up switch: 0.3 to 0.4 nA a fin at the hot corners, and its idle leakage nearly
* cancels the rvt dn switches' (2 fins a unit); 3 fins a unit also let it turn on as fast
Nup_sw up_src upb vdd vdd pmos_sram nfin=24 adej={jarea(24)} asej={jarea(24)} pdej={jperim(24)} psej={jperim(24)}
Ndn_sw dn_src dn vss vss nmos_rvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
* half-size dummies on the complements balance the PFD's loads and the switch charge
Nup_dummy up_src up up_src vdd pmos_sram nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Ndn_dummy dn_src dnb dn_src vss nmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nup0_s up0 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup0_d vctrl vbp up0 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_s up1 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_d vctrl vbp up1 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup2_s up2 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup2_d vctrl vbp up2 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup3_s up3 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup3_d vctrl vbp up3 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup4_s up4 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup4_d vctrl vbp up4 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup5_s up5 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup5_d vctrl vbp up5 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup6_s up6 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup6_d vctrl vbp up6 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup7_s up7 vbp up_src vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup7_d vctrl vbp up7 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn0_s dn0_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn0_m dn0_b vbn dn0_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn0_d vctrl vbn dn0_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_s dn1_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_m dn1_b vbn dn1_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_d vctrl vbn dn1_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn2_s dn2_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn2_m dn2_b vbn dn2_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn2_d vctrl vbn dn2_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn3_s dn3_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn3_m dn3_b vbn dn3_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn3_d vctrl vbn dn3_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn4_s dn4_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn4_m dn4_b vbn dn4_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn4_d vctrl vbn dn4_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn5_s dn5_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn5_m dn5_b vbn dn5_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn5_d vctrl vbn dn5_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn6_s dn6_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn6_m dn6_b vbn dn6_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn6_d vctrl vbn dn6_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn7_s dn7_a vbn dn_src vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn7_m dn7_b vbn dn7_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn7_d vctrl vbn dn7_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* trim groups of 1, 2 and 4 units
* A group that is off keeps its stacks biased and holds its switches open, so its source
* nodes stay tied to vctrl; stacks turned off by their gates leave nodes with no DC path,
* and the operating point then fails at the cold corners.
Nt0_inv_p t0_n t0 vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nt0_inv_n t0_n t0 vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_pass_n upb t0 up_gate1 vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_pass_p upb t0_n up_gate1 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_hold up_gate1 t0 vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_pass_n dn t0 dn_gate1 vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_pass_p dn t0_n dn_gate1 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_hold dn_gate1 t0_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_sw up_src1 up_gate1 vdd vdd pmos_sram nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Ndn1_sw dn_src1 dn_gate1 vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nup1_trim_s up1_trim vbp up_src1 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup1_trim_d vctrl vbp up1_trim vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_trim_s dn1_trim_a vbn dn_src1 vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_trim_m dn1_trim_b vbn dn1_trim_a vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn1_trim_d vctrl vbn dn1_trim_b vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

Nt1_inv_p t1_n t1 vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nt1_inv_n t1_n t1 vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup2_pass_n upb t1 up_gate2 vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup2_pass_p upb t1_n up_gate2 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup2_hold up_gate2 t1 vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn2_pass_n dn t1 dn_gate2 vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn2_pass_p dn t1_n dn_gate2 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn2_hold dn_gate2 t1_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup2_sw up_src2 up_gate2 vdd vdd pmos_sram nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Ndn2_sw dn_src2 dn_gate2 vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* two units as one stack of 2 fins: a trim group's own offset only moves its step
Nup2_trim_s up2_trim vbp up_src2 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nup2_trim_d vctrl vbp up2_trim vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn2_trim_s dn2_trim_a vbn dn_src2 vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn2_trim_m dn2_trim_b vbn dn2_trim_a vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndn2_trim_d vctrl vbn dn2_trim_b vss nmos_slvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

Nt2_inv_p t2_n t2 vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nt2_inv_n t2_n t2 vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup4_pass_n upb t2 up_gate4 vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup4_pass_p upb t2_n up_gate4 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup4_hold up_gate4 t2 vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn4_pass_n dn t2 dn_gate4 vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn4_pass_p dn t2_n dn_gate4 vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ndn4_hold dn_gate4 t2_n vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nup4_sw up_src4 up_gate4 vdd vdd pmos_sram nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Ndn4_sw dn_src4 dn_gate4 vss vss nmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nup4_trim_s up4_trim vbp up_src4 vdd pmos_lvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nup4_trim_d vctrl vbp up4_trim vdd pmos_lvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn4_trim_s dn4_trim_a vbn dn_src4 vss nmos_slvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn4_trim_m dn4_trim_b vbn dn4_trim_a vss nmos_slvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ndn4_trim_d vctrl vbn dn4_trim_b vss nmos_slvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}

* offset sink
* A copy of the up array (its unit pairs on vbp, its switch sizes and the same trim bits) feeds
* one nmos device between sink pulses, while an amplifier holds the copy's drains at vctrl
* through that device's gate. During a pulse the gate is held on Chold and the device takes
* the same current from vctrl, so the sink follows Icp over trim and vctrl and the device's
* own offset cancels.
* copy of the fixed group: four two-unit pairs behind an always-on copy of its switch
Ncpy_sw cpy_src vss vdd vdd pmos_sram nfin=24 adej={jarea(24)} asej={jarea(24)} pdej={jperim(24)} psej={jperim(24)}
Ncpy0_s cpy0 vbp cpy_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy0_d cpy_out vbp cpy0 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy1_s cpy1 vbp cpy_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy1_d cpy_out vbp cpy1 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy2_s cpy2 vbp cpy_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy2_d cpy_out vbp cpy2 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy3_s cpy3 vbp cpy_src vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy3_d cpy_out vbp cpy3 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* copies of the trim groups, switched by the trim bits alone
Ncpy_t1_sw cpy_src1 t0_n vdd vdd pmos_sram nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Ncpy_t1_s cpy_t1 vbp cpy_src1 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ncpy_t1_d cpy_out vbp cpy_t1 vdd pmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ncpy_t2_sw cpy_src2 t1_n vdd vdd pmos_sram nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Ncpy_t2_s cpy_t2 vbp cpy_src2 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy_t2_d cpy_out vbp cpy_t2 vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ncpy_t4_sw cpy_src4 t2_n vdd vdd pmos_sram nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Ncpy_t4_s cpy_t4 vbp cpy_src4 vdd pmos_lvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Ncpy_t4_d cpy_out vbp cpy_t4 vdd pmos_lvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* The copy reaches the device through a switch equal to the one that later joins it to vctrl,
* so the device's drain sits one equal drop below vctrl in both phases. rvt: the idle switch
* to vctrl leaks into the loop filter.
Ncpy_pass_n cpy_out sinkb sink_drain vss nmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Ncpy_pass_p cpy_out sink sink_drain vdd pmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Ndeliver_n vctrl sink_on sink_drain vss nmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Ndeliver_p vctrl sink_off sink_drain vdd pmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
* 12 fins: about 4 uA a fin at trim 7, near the dn units' density
Nsink_dev sink_drain sink_gate vss vss nmos_slvt nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}
Chold sink_gate vss {60f*cscale}
* Fully on while the pump is off: the copy's leakage then goes to ground, never through the
* switch to vctrl.
Nsink_gate_off sink_gate en vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* amplifier: pmos inputs for vctrl up to 0.5 V, as in the replica's first stage
Nhold_tail hold_tail iu vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhold_in_copy hold_ref cpy_out hold_tail vdd pmos_slvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nhold_in_vctrl hold_out vctrl hold_tail vdd pmos_slvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nhold_ld_d hold_ref hold_ref vss vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nhold_ld_m hold_out hold_ref vss vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* the gate is held from the start of sink, two gates before the device reaches vctrl
Nhold_sw hold_out sinkb sink_gate vss nmos_lvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* the device reaches vctrl only while close is high
Nsink_on_p1 sink_off sink vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nsink_on_p2 sink_off close vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nsink_on_n1 sink_off sink sink_on_mid vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_on_n2 sink_on_mid close vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_on_p sink_on sink_off vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsink_on_n sink_on sink_off vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* wire
Cw_en_n en_n vss {cwire}
Cw_diode_mid diode_mid vss {cwire}
Cw_copy_mid copy_mid vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_nref_src nref_src vss {cwire}
Cw_nref_mid1 nref_mid1 vss {cwire}
Cw_nref_mid2 nref_mid2 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_rep_up_src rep_up_src vss {cwire}
Cw_rep_dn_src rep_dn_src vss {cwire}
Cw_rep_up0 rep_up0 vss {cwire}
Cw_rep_up1 rep_up1 vss {cwire}
Cw_rep_up2 rep_up2 vss {cwire}
Cw_rep_up3 rep_up3 vss {cwire}
Cw_rep_dn0_a rep_dn0_a vss {cwire}
Cw_rep_dn0_b rep_dn0_b vss {cwire}
Cw_rep_dn1_a rep_dn1_a vss {cwire}
Cw_rep_dn1_b rep_dn1_b vss {cwire}
Cw_rep_dn2_a rep_dn2_a vss {cwire}
Cw_rep_dn2_b rep_dn2_b vss {cwire}
Cw_rep_dn3_a rep_dn3_a vss {cwire}
Cw_rep_dn3_b rep_dn3_b vss {cwire}
Cw_amp_tail amp_tail vss {cwire}
Cw_amp_ref amp_ref vss {cwire}
Cw_amp_out amp_out vss {cwire}
Cw_amp_zero amp_zero vss {cwire}
Cw_up_src up_src vss {cwire}
Cw_dn_src dn_src vss {cwire}
Cw_up0 up0 vss {cwire}
Cw_up1 up1 vss {cwire}
Cw_up2 up2 vss {cwire}
Cw_up3 up3 vss {cwire}
Cw_up4 up4 vss {cwire}
Cw_up5 up5 vss {cwire}
Cw_up6 up6 vss {cwire}
Cw_up7 up7 vss {cwire}
Cw_dn0_a dn0_a vss {cwire}
Cw_dn0_b dn0_b vss {cwire}
Cw_dn1_a dn1_a vss {cwire}
Cw_dn1_b dn1_b vss {cwire}
Cw_dn2_a dn2_a vss {cwire}
Cw_dn2_b dn2_b vss {cwire}
Cw_dn3_a dn3_a vss {cwire}
Cw_dn3_b dn3_b vss {cwire}
Cw_dn4_a dn4_a vss {cwire}
Cw_dn4_b dn4_b vss {cwire}
Cw_dn5_a dn5_a vss {cwire}
Cw_dn5_b dn5_b vss {cwire}
Cw_dn6_a dn6_a vss {cwire}
Cw_dn6_b dn6_b vss {cwire}
Cw_dn7_a dn7_a vss {cwire}
Cw_dn7_b dn7_b vss {cwire}
Cw_t0_n t0_n vss {cwire}
Cw_up_gate1 up_gate1 vss {cwire}
Cw_dn_gate1 dn_gate1 vss {cwire}
Cw_up_src1 up_src1 vss {cwire}
Cw_dn_src1 dn_src1 vss {cwire}
Cw_up1_trim up1_trim vss {cwire}
Cw_dn1_trim_a dn1_trim_a vss {cwire}
Cw_dn1_trim_b dn1_trim_b vss {cwire}
Cw_t1_n t1_n vss {cwire}
Cw_up_gate2 up_gate2 vss {cwire}
Cw_dn_gate2 dn_gate2 vss {cwire}
Cw_up_src2 up_src2 vss {cwire}
Cw_dn_src2 dn_src2 vss {cwire}
Cw_up2_trim up2_trim vss {cwire}
Cw_dn2_trim_a dn2_trim_a vss {cwire}
Cw_dn2_trim_b dn2_trim_b vss {cwire}
Cw_t2_n t2_n vss {cwire}
Cw_up_gate4 up_gate4 vss {cwire}
Cw_dn_gate4 dn_gate4 vss {cwire}
Cw_up_src4 up_src4 vss {cwire}
Cw_dn_src4 dn_src4 vss {cwire}
Cw_up4_trim up4_trim vss {cwire}
Cw_dn4_trim_a dn4_trim_a vss {cwire}
Cw_dn4_trim_b dn4_trim_b vss {cwire}
Cw_cpy_src cpy_src vss {cwire}
Cw_cpy_out cpy_out vss {cwire}
Cw_cpy0 cpy0 vss {cwire}
Cw_cpy1 cpy1 vss {cwire}
Cw_cpy2 cpy2 vss {cwire}
Cw_cpy3 cpy3 vss {cwire}
Cw_cpy_src1 cpy_src1 vss {cwire}
Cw_cpy_src2 cpy_src2 vss {cwire}
Cw_cpy_src4 cpy_src4 vss {cwire}
Cw_cpy_t1 cpy_t1 vss {cwire}
Cw_cpy_t2 cpy_t2 vss {cwire}
Cw_cpy_t4 cpy_t4 vss {cwire}
Cw_sink_drain sink_drain vss {cwire}
Cw_sink_gate sink_gate vss {cwire}
Cw_hold_tail hold_tail vss {cwire}
Cw_hold_ref hold_ref vss {cwire}
Cw_hold_out hold_out vss {cwire}
Cw_sink_off sink_off vss {cwire}
Cw_sink_on sink_on vss {cwire}
Cw_sink_on_mid sink_on_mid vss {cwire}
.ends flam_cp
