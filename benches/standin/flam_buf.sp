* Flam buffer stand-in: a smooth limiter behind a 1 kOhm output
.subckt flam_buf vdd vss in out
Bsat drv vss V = {vdd/2}*(1 + tanh(8*(v(in) - {vdd/2})/{vdd}))
Rout drv out 1k
.ends flam_buf
