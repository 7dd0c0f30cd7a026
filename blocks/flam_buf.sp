* Flam ring buffer: AC-coupled self-biased inverter and two inverters
.subckt flam_buf vdd vss in out

* coupling and self-bias
* 8 fF against about 3 fF of inverter input keeps three quarters of the ring swing
Ccouple in bias {8f*cscale}
* 500 kOhm, divided by the inverter's gain of about 16, puts the high-pass corner near 0.5 GHz
Rbias bias first {500k*rscale}

* first inverter
* 4 fins: a light load on the ring node, 7 uA while it idles at its threshold
Nfirst_p first bias vdd vdd pmos_rvt nfin=4
Nfirst_n first bias vss vss nmos_rvt nfin=4

* second inverter
* 6 fins: fan-out 1.5
Nsecond_p second first vdd vdd pmos_rvt nfin=6
Nsecond_n second first vss vss nmos_rvt nfin=6

* output inverter
* 14 and 12 fins: 16 ps edges (20 to 80 %) into 10 fF, rise and fall matched for 50 % duty
Nout_p out second vdd vdd pmos_rvt nfin=14
Nout_n out second vss vss nmos_rvt nfin=12
* The kit's models carry no drain junctions, so 2 fF stands for those of the output pair.
* An output left with wire load alone (the dummy) otherwise overshoots the rail on each edge,
* and the gate-current model then stops the transient with a timestep too small.
Cjunction out vss {2f*cscale}

* wire load
Cw_bias bias vss {cwire}
Cw_first first vss {cwire}
Cw_second second vss {cwire}

.ends flam_buf
