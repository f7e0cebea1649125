* lock run: every loop block on transistors, started in lock
vsupply vdd 0 {vdd}

* 250 MHz reference through its source impedance, with a step in its phase
vrefsrc refsrc 0 ${ref}
rref refsrc ref 200

* controls from the logic, through its output impedance
vpfd_ensrc pfd_ensrc 0 pwl(0 0 ${pfd_release} 0 ${pfd_release_end} {vdd})
rpfd_en pfd_ensrc pfd_en 1k
vring_ensrc ring_ensrc 0 pwl(0 0 ${ring_start} 0 ${ring_start_end} {vdd})
rring_en ring_ensrc ring_en 1k
vdiv_rstsrc div_rstsrc 0 pwl(0 {vdd} ${ring_start} {vdd} ${ring_start_end} 0)
rdiv_rst div_rstsrc div_rst 1k
* the output buffers leave their clear with the start, so that no latch of theirs starts undecided
vrstbsrc rstbsrc 0 pwl(0 0 ${ring_start} 0 ${ring_start_end} {vdd})
rrstb rstbsrc rstb 1k

* the loop, gate open, converter aside, boost low; codes tied to the rails
* The watchdog is held off, since nothing here reads it and its edges would set the time step.
xpll ref pfd_en win win2 ${code} 0 vdd ${band} ring_en ${divide} div_rst fb 0 0 0 0 0 pre_done vdd rstb
+ ck0 ck90 ck180 ck270 0 wdog_ck v1 v2 v3 v4 v5 m12 m23 m34 m45 vctl vz vdd 0 pll
.ic v(vctl)=${vctl} v(vz)=${vz}

* logic inputs on the nets that go to the logic: the loss-of-reference flops on the watchdog clock
* and one input on each flag
cl_wdog_ck wdog_ck 0 3f
cl_win win 0 1f
cl_win2 win2 0 1f
cl_pre_done pre_done 0 1f

* output loads
cload0 ck0 0 20f
cload90 ck90 0 20f
cload180 ck180 0 20f
cload270 ck270 0 20f

.option method=trap chgtol=1e-17 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ref) v(fb) v(vctl) v(vz) v(xpll.r0) i(vsupply)
tran 1p ${stop} 0 ${max_step}
wrdata wave.txt v(ref) v(fb) v(vctl) v(vz) v(xpll.r0) i(vsupply)
echo bench finished
.endc
