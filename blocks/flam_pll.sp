* Flam synthesizer core: bias, PFD, pump, filter, ring with its buffers, divider
.subckt flam_pll vdd vss en en_pfd ref t0 t1 t2 b0 b1 b2 b3 b4 cal_lo cal_mid cal_hi
+ d0 d1 d2 d3 d4 clkout clkdiv vtune

Xbias vdd vss en iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias
* the pump starts with the bias; the sequencer enables the phase detector as it closes the loop
Xpfd vdd vss en_pfd ref clkdiv up upb dn dnb sink sinkb flam_pfd
Xcp vdd vss en en_pfd sink sinkb up upb dn dnb iu_cp t0 t1 t2 vctrl flam_cp
Xlf vdd vss vctrl vtune cal_lo cal_mid cal_hi vlo vmid vhi flam_lf
Xvco vdd vss en en_pfd vtune iu_ring b0 b1 b2 b3 b4 p1 p2 p3 flam_vco

* one buffer on each ring node, so the nodes load equally
Xbuf_div vdd vss p1 div_clk flam_buf
Xbuf_out vdd vss p2 clkout flam_buf
Xbuf_dummy vdd vss p3 dummy flam_buf

Xdiv vdd vss div_clk d0 d1 d2 d3 d4 clkdiv flam_div

* vwl and vwh wait for the window comparators
Cw_iu_cp iu_cp vss {cwire}
Cw_sink sink vss {cwire}
Cw_sinkb sinkb vss {cwire}
Cw_iu_ring iu_ring vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_vwl vwl vss {cwire}
Cw_vwh vwh vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_div_clk div_clk vss {cwire}
Cw_dummy dummy vss {cwire}
.ends flam_pll
