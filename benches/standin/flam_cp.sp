* Flam charge pump stand-in: switched currents fitted to the pump's measured unit currents
.subckt flam_cp vdd vss en close sink sinkb up upb dn dnb iu t0 t1 t2 vctrl
* diode-like load for the bias's sink current
Riu vdd iu 87.5k
Btrim trim vss V = 8 + (v(t0) > {vdd/2}) + 2*(v(t1) > {vdd/2}) + 4*(v(t2) > {vdd/2})
Bup vdd vctrl I = {cp_unit_up}*v(trim)*(v(en) > {vdd/2})*min(max(v(up)/{vdd}, 0), 1)
Bdn vctrl vss I = {cp_unit_dn}*v(trim)*(v(en) > {vdd/2})*min(max(v(dn)/{vdd}, 0), 1)
.ends flam_cp
