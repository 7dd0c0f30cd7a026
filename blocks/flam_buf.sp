* Flam ring buffer: AC-coupled self-biased inverter and two inverters
.subckt flam_buf vdd vss in out
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* coupling and self-bias
* 8 fF against about 3 fF of inverter input keeps three quarters of the ring swing
Ccouple in bias {8f*cscale}
* 500 kOhm, divided by the inverter's gain of about 16, puts the high-pass corner near 0.5 GHz
Rbias bias first {500k*rscale}

* first inverter
* 4 fins: a light load on the ring node, 7 uA while it idles at its threshold
Nfirst_p first bias vdd vdd pmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Nfirst_n first bias vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}

* second inverter
* 6 fins: fan-out 1.5
Nsecond_p second first vdd vdd pmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Nsecond_n second first vss vss nmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}

* output inverter
* 14 and 12 fins: 16 ps edges (20 to 80 %) into 10 fF, rise and fall matched for 50 % duty
Nout_p out second vdd vdd pmos_rvt nfin=14 adej={jarea(14)} asej={jarea(14)} pdej={jperim(14)} psej={jperim(14)}
Nout_n out second vss vss nmos_rvt nfin=12 adej={jarea(12)} asej={jarea(12)} pdej={jperim(12)} psej={jperim(12)}

* wire load
Cw_bias bias vss {cwire}
Cw_first first vss {cwire}
Cw_second second vss {cwire}

.ends flam_buf
