* pfd: behavioural tri-state detector for closing the loop before the transistors
.subckt pfd ref fb en up upb dn dnb win win2 vdd vss
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model pfd_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=5p fall_delay=5p)
.model pfd_and d_and(rise_delay={pfd_reset} fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
ain [ref fb en] [dref dfb den] pfd_adc
ahigh one pfd_one
alow zero pfd_zero
aenb den denb pfd_inv
aup one dref zero clear dup dupb pfd_ff
adn one dfb zero clear ddn ddnb pfd_ff
aboth [dup ddn] both pfd_and
aclear [both denb] clear pfd_or
aout [dup dupb ddn ddnb zero zero] [up upb dn dnb win win2] pfd_dac
.ends pfd
