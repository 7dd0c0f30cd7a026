* Flam loop filter with calibration drive of vtune and C1
.subckt flam_lf vdd vss vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* loop filter values
* First cut for 4 MHz at N = 20, Icp = 48 uA, Kvco = 2 GHz/V. These five lines are the only
* place the values live.
R1 vctrl c1_top {5.5k*rscale}
C1 c1_top vss {44p*cscale}
C2 vctrl vss {1.25p*cscale}
R3 vctrl r3_end {8.8k*rscale}
C3 vtune vss {0.3p*cscale}
Cw_c1_top c1_top vss {cwire}
Cw_r3_end r3_end vss {cwire}

* run: no cal line high
Rrun vdd run {200k*rscale}
Nrunlo run cal_lo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrunmid run cal_mid vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrunhi run cal_hi vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrunbp runb run vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nrunbn runb run vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Cw_run run vss {cwire}
Cw_runb runb vss {cwire}

* R3 switch
* slvt, 16 fins each: about a twentieth of R3 over 0.2 to 0.5 V
Nswn r3_end run vtune vss nmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}
Nswp r3_end runb vtune vdd pmos_slvt nfin=16 adej={jarea(16)} asej={jarea(16)} pdej={jperim(16)} psej={jperim(16)}

* C1 hold at vmid
* Biased from runb, so it runs whenever any cal line is high. Slow and frugal, since C1 has
* microseconds to settle.
Rholdbias runb hold_bias {200k*rscale}
Nholdbias hold_bias hold_bias vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nholdtail hold_tail hold_bias vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* slvt pair, 8 fins: leaves 0.1 V for the tail at vmid and 0.665 V
Nholdin hold_first vmid hold_tail vss nmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nholdfb hold_diode hold_out hold_tail vss nmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nholddiode hold_diode hold_diode vdd vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nholdload hold_first hold_diode vdd vdd pmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* the mirror's current density at four times its current
Nholddrive hold_out hold_first vdd vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nholdsink hold_out hold_bias vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
Choldcomp hold_first hold_null {100f*cscale}
Rholdnull hold_null hold_out {5k*rscale}
Nholdoff hold_first runb vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* Idle, the tail and diode nodes go to the supply. Left alone they sit on femtoamps at the cold
* corners, where the operating point then fails to converge.
Nholdtailoff hold_tail runb vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nholddiodeoff hold_diode runb vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* 10 kOhm: C1 settles in 0.44 us and sees no fast edge of the buffer
Rhold hold_out c1_top {10k*rscale}
Cw_hold_bias hold_bias vss {cwire}
Cw_hold_tail hold_tail vss {cwire}
Cw_hold_first hold_first vss {cwire}
Cw_hold_diode hold_diode vss {cwire}
Cw_hold_null hold_null vss {cwire}
Cw_hold_out hold_out vss {cwire}

* upper buffer: vtune to vmid in cal_mid, to vhi in cal_hi
* Fed from runb and shunted in cal_lo, so it runs in cal_mid and cal_hi only.
Rupbias runb up_bias {70k*rscale}
Nupbias up_bias up_bias vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nupshunt up_bias cal_lo vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* vmid passes whenever cal_hi is low, so up_ref never floats
Nupmid up_ref cal_hi vmid vdd pmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nuphi up_ref cal_hi vhi vss nmos_slvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nuptail up_tail up_bias vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nupin up_first up_ref up_tail vss nmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nupfb up_diode vtune up_tail vss nmos_slvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
* rvt mirror and drive: the idle drive leaks a quarter of what lvt does
Nupdiode up_diode up_diode vdd vdd pmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nupload up_first up_diode vdd vdd pmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
* 70 fins: the mirror's current density at 40 uA less the drain-voltage difference, and over
* 100 uA to pull vtune up with its gate no lower than the pair allows
Nupdrive vtune up_first vdd vdd pmos_rvt nfin=70 adej={jarea(70)} asej={jarea(70)} pdej={jperim(70)} psej={jperim(70)}
Nupsink vtune up_bias vss vss nmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Cupcomp up_first up_null {100f*cscale}
Rupnull up_null vtune {1k*rscale}
* two in series: released only while cal_mid or cal_hi is high
Nupoffmid up_off cal_mid vdd vdd pmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nupoffhi up_first cal_hi up_off vdd pmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
* idle ties, one series pair each so the active nodes never meet
Nuptailoffmid up_tail_off cal_mid vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nuptailoffhi up_tail cal_hi up_tail_off vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nupdiodeoffmid up_diode_off cal_mid vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nupdiodeoffhi up_diode cal_hi up_diode_off vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Cw_up_bias up_bias vss {cwire}
Cw_up_ref up_ref vss {cwire}
Cw_up_tail up_tail vss {cwire}
Cw_up_first up_first vss {cwire}
Cw_up_diode up_diode vss {cwire}
Cw_up_null up_null vss {cwire}
Cw_up_off up_off vss {cwire}
Cw_up_tail_off up_tail_off vss {cwire}
Cw_up_diode_off up_diode_off vss {cwire}

* lower buffer: vtune to vlo in cal_lo
* A PMOS pair, since vlo sits below an NMOS pair's threshold.
Nlobp lo_b cal_lo vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlobn lo_b cal_lo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Rlobias lo_bias lo_b {70k*rscale}
Nlobias lo_bias lo_bias vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlotail lo_tail lo_bias vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* lvt pair, 8 fins: leaves 0.15 V for the tail at vlo and 0.665 V
Nloin lo_first vlo lo_tail vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Nlofb lo_diode vtune lo_tail vdd pmos_lvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
* lvt loads: an rvt diode left the pair 55 mV of drain-source voltage at ss_hot and a gain of
* about 2, so vtune sat 1.4 mV below vlo
Nlodiode lo_diode lo_diode vss vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nloload lo_first lo_diode vss vss nmos_lvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 18 fins against the 8-fin source: near the mirror's density, so lo_first meets lo_diode at the
* hot corners, where the first stage's gain is lowest
Nlodrive vtune lo_first vss vss nmos_lvt nfin=18 adej={jarea(18)} asej={jarea(18)} pdej={jperim(18)} psej={jperim(18)}
Nlosource vtune lo_bias vdd vdd pmos_rvt nfin=8 adej={jarea(8)} asej={jarea(8)} pdej={jperim(8)} psej={jperim(8)}
Clocomp lo_first lo_null {100f*cscale}
Rlonull lo_null vtune {1k*rscale}
Nlooff lo_first lo_b vss vss nmos_rvt nfin=4 adej={jarea(4)} asej={jarea(4)} pdej={jperim(4)} psej={jperim(4)}
* idle ties, as for the hold amplifier
Nlotailoff lo_tail lo_b vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nlodiodeoff lo_diode lo_b vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Cw_lo_b lo_b vss {cwire}
Cw_lo_bias lo_bias vss {cwire}
Cw_lo_tail lo_tail vss {cwire}
Cw_lo_first lo_first vss {cwire}
Cw_lo_diode lo_diode vss {cwire}
Cw_lo_null lo_null vss {cwire}

.ends flam_lf
