* Flam PFD stand-in: two XSPICE flip-flops, reset through a 50 ps AND
.subckt flam_pfd vdd vss en ref fb up upb dn dnb sink sinkb
ain [ref fb en] [ref_d fb_d en_d] pfd_in
aone one pfd_one
aup one ref_d null clear up_d upb_d pfd_flop
adn one fb_d null clear dn_d dnb_d pfd_flop
aboth [up_d dn_d] both pfd_and
aoff en_d off pfd_not
aclear [both off] clear pfd_or
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=1e-15)
.model pfd_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=50e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_not d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12)
.ends flam_pfd
