* Flam loop filter stand-in: the passive network alone, calibration lines ignored
.subckt flam_lf vdd vss vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi
R1 vctrl c1_top {lf_r1*rscale}
C1 c1_top vss {lf_c1*cscale}
C2 vctrl vss {lf_c2*cscale}
R3 vctrl vtune {lf_r3*rscale}
C3 vtune vss {lf_c3*cscale}
.ends flam_lf
