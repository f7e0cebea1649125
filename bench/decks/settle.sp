* settling run: oscillator and divider behavioural and fitted, every other loop block on transistors
vsupply vdd 0 {vdd}

* 250 MHz reference through its source impedance
vrefsrc refsrc 0 pulse(0 {vdd} ${ref_delay} ${edge} ${edge} ${ref_high} ${ref_period})
rref refsrc ref 200

* the detector's release from the logic, through its output impedance
vpfd_ensrc pfd_ensrc 0 pwl(0 0 ${pfd_release} 0 ${pfd_release_end} {vdd})
rpfd_en pfd_ensrc pfd_en 1k

* detector, pump bias, pump and filter
xpfd ref fb pfd_en up upb dn dnb win win2 vdd 0 pfd
xbias vdd ib vdd 0 cpbias
xcp up upb dn dnb ${code} vctl ib vdd 0 cp
xlf vctl vz 0 lf

* ladder and precharge stage, switched off
xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd 0 ladder
xpre v1 v2 v3 v4 v5 m12 m23 m34 m45 mid 0 0 0 0 0 vctl vz pre_done vdd 0 pre

* watchdog oscillator, always on
xwdog vdd wdog_ck vdd 0 wdog

* logic inputs on the nets that go to the logic: a clock net of the loss-of-reference detector's
* flops and its wire, and one input and its wire on each flag
cl_wdog_ck wdog_ck 0 3f
cl_win win 0 1f
cl_win2 win2 0 1f
cl_pre_done pre_done 0 1f

* oscillator and divider
* A digital oscillator at f / N whose frequency follows vctl on the fitted curve, and the divider's
* output stage as a ramp. Its edges are events, so the time step follows the reference and feedback
* edges rather than the ring's, and lands on each feedback edge. It runs from the start; the phase
* is set so that the first feedback edge after the detector's release comes at the starting error,
* and the detector, held until then, ignores the earlier ones.
aosc vctl fbd oscdiv
.model oscdiv d_osc(cntl_array=[${cntl}] freq_array=[${freq}] duty_cycle=0.5 init_phase=${init_phase}
+ rise_delay=${event_delay} fall_delay=${event_delay})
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
cw_m12 m12 0 {cwire}
cw_m23 m23 0 {cwire}
cw_m34 m34 0 {cwire}
cw_m45 m45 0 {cwire}
cw_mid mid 0 {cwire}
cw_fb fb 0 {cwire}

* xtrtol keeps ngspice's usual truncation tolerance, 7, which the code models would lower to 1
.option method=trap chgtol=1e-17 klu rshunt=1e12 xtrtol=7
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ref) v(fb) v(vctl) v(vz)
tran 1p ${stop} 0 ${max_step}
wrdata wave.txt v(ref) v(fb) v(vctl) v(vz)
echo bench finished
.endc
