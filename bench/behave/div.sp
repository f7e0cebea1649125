* div: behavioural divide by div_n on rising edges of ck, held while rst is high
.subckt div ck p0 p1 p2 rst fb vdd vss
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model div_count d_fdiv(div_factor={div_n} high_cycles={div_high} rise_delay={div_delay} fall_delay={div_delay})
.model div_and d_and(rise_delay=1p fall_delay=1p)
.model div_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model div_zero d_pulldown(load=0)
ain [ck rst] [dck drst] div_adc
alow zero div_zero
ainvck dck dckb div_inv
ainvrst drst drstb div_inv
* release the count only while ck is low, so the first counted edge is a real one
async drstb dckb zero zero run runb div_ff
agate [dck run] dgated div_and
acount dgated dfb div_count
aout [dfb] [fb] div_dac
.ends div
