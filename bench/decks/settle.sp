* settling run: oscillator and divider behavioural and fitted, every other loop block on transistors
vsupply vdd 0 {vdd}

* 250 MHz reference through its source impedance
vrefsrc refsrc 0 pulse(0 {vdd} ${ref_delay} ${edge} ${edge} ${ref_high} ${ref_period})
rref refsrc ref 200

* controls from the logic, through its output impedance
vpfd_ensrc pfd_ensrc 0 pwl(0 0 ${pfd_release} 0 ${pfd_release_end} {vdd})
rpfd_en pfd_ensrc pfd_en 1k
vring_ensrc ring_ensrc 0 pwl(0 0 ${ring_start} 0 ${ring_start_end} {vdd})
rring_en ring_ensrc ring_en 1k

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

* oscillator and divider
* The block counts ring cycles in feedback periods and emits fb only, so the time step follows the
* reference and feedback edges rather than the ring's.
xosc vctl ring_en fb vdd 0 oscdiv
.ic v(xosc.count)=${count_start} v(vctl)=${vctl} v(vz)=${vz}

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

.subckt oscdiv vctl en fb vdd vss
* f = f0 (1 + k1 dv + k2 dv^2) with dv = vctl - vmid, divided by N, counted while en is high
bcount vss count i={1n/${ratio}}*${f0}*(1+${k1}*(v(vctl)-${vmid})+${k2}*(v(vctl)-${vmid})^2)*(v(en)>{vdd/2})
ccount count vss 1n
rcount count vss 1e15
* the divider's output stage, a rising edge of about 20 ps at each whole count
bfb fbi vss v={vdd}*(0.5+0.5*tanh(60*sin(6.283185307*v(count))))
rfb fbi fb 100
.ends oscdiv

.option method=trap chgtol=1e-17 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ref) v(fb) v(vctl) v(vz)
tran 1p ${stop} 0 ${max_step}
wrdata wave.txt v(ref) v(fb) v(vctl) v(vz)
echo bench finished
.endc
