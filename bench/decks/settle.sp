* settling run: oscillator and divider behavioural and fitted, detector, pump, filter and precharge on transistors
vsupply vdd 0 {vdd}

* 250 MHz reference through its source impedance
vrefsrc refsrc 0 pulse(0 {vdd} ${ref_delay} ${edge} ${edge} ${ref_high} ${ref_period})
rref refsrc ref 200

* the detector's release from the logic, through its output impedance
vpfd_ensrc pfd_ensrc 0 pwl(0 0 ${pfd_release} 0 ${pfd_release_end} {vdd})
rpfd_en pfd_ensrc pfd_en 1k

* pump code and boost from the logic, through its output impedance; the bench ends the boost
vcode0src code0src 0 pwl(${code0})
rcode0 code0src code0 1k
vcode1src code1src 0 pwl(${code1})
rcode1 code1src code1 1k
vcode2src code2src 0 pwl(${code2})
rcode2 code2src code2 1k
vcode3src code3src 0 pwl(${code3})
rcode3 code3src code3 1k
vcode4src code4src 0 pwl(${code4})
rcode4 code4src code4 1k
vboostsrc boostsrc 0 pwl(${boost})
rboost boostsrc boost 1k

* detector, pump bias, pump and filter
xpfd ref fb pfd_en up upb dn dnb win win2 vdd 0 pfd
xbias vdd ib vdd 0 cpbias
xcp up upb dn dnb code0 code1 code2 code3 code4 vctl ib vdd 0 cp
xlf vctl vz boost vdd 0 lf

* ladder and precharge stage, switched off
xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 t0 t1 t2 t3 t4 t5 t6 t7 mid vdd 0 ladder
xpre t0 t1 t2 t3 t4 t5 t6 t7 v1 v5 mid 0 0 0 0 0 vctl vz pre_done vdd 0 pre

* logic inputs on the nets that go to the logic: one input and its wire on each flag
cl_win win 0 1f
cl_win2 win2 0 1f
cl_pre_done pre_done 0 1f

* oscillator and divider
* A digital oscillator at the ring's frequency, which follows vctl on a table of the fitted curve, a
* divider by N and the divider's output stage as a ramp. Their edges are events, so the time step
* follows the reference and feedback edges rather than the ring's, and lands on each feedback edge.
* The oscillator runs from the start with its phase set so that a ring edge comes where the ring,
* started at the release, gives its first feedback edge. The divider counts the ring's edges from a
* quarter of a cycle before that one, as the real divider counts from its reset.
* d_osc holds one frequency, read at the end, for each half cycle, so it runs at the ring's rate
* and not at f / N, where the pump's ripple on vctl put it 0.4 % off the curve.
aosc vctl ring oscring
.model oscring d_osc(cntl_array=[${cntl}] freq_array=[${freq}] duty_cycle=0.5 init_phase=${init_phase}
+ rise_delay=${event_delay} fall_delay=${event_delay})
vfb_en fb_en 0 pwl(0 0 ${fb_enable} 0 ${fb_enable_end} 1)
afb_en [fb_en] [fb_end] fbenable
.model fbenable adc_bridge(in_low=0.5 in_high=0.5 rise_delay=${event_delay} fall_delay=${event_delay})
agate [ring fb_end] ringg ringgate
.model ringgate d_and(rise_delay=${event_delay} fall_delay=${event_delay})
adiv ringg fbd divider
.model divider d_fdiv(div_factor=${ratio} high_cycles=${high_cycles} i_count=0 rise_delay=${event_delay}
+ fall_delay=${event_delay})
afb [fbd] [fbi] fbout
.model fbout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=${fb_edge} t_fall=${fb_edge})
rfb fbi fb 100
* fb starts low; from a start at zero the operating point does not converge without it
.ic v(fb)=0 v(vctl)=${vctl} v(vz)=${vz}

* wire load, as in pll
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_ib ib 0 {cwire}
cw_t0 t0 0 {cwire}
cw_t1 t1 0 {cwire}
cw_t2 t2 0 {cwire}
cw_t3 t3 0 {cwire}
cw_t4 t4 0 {cwire}
cw_t5 t5 0 {cwire}
cw_t6 t6 0 {cwire}
cw_t7 t7 0 {cwire}
cw_mid mid 0 {cwire}
cw_fb fb 0 {cwire}

* xtrtol keeps ngspice's usual truncation tolerance, 7, which the code models would lower to 1. The
* deck runs on the default sparse solver, since with KLU its operating point is not found (gmin and
* source stepping fail) with the pump's boost bank.
.option method=trap chgtol=1e-17 rshunt=1e12 xtrtol=7
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ref) v(fb) v(vctl) v(vz) v(win) v(boost)
.endc
