* ring on a held or stepped control voltage, loaded by the divider and the output buffers
vsupply vdd 0 {vdd}
vctl vctl 0 ${vctl}

* start, through the logic's output impedance
vensrc ensrc 0 pwl(0 0 ${start} 0 ${start_end} {vdd})
ren ensrc en 1k
vrstsrc rstsrc 0 pwl(0 {vdd} ${start} {vdd} ${start_end} 0)
rrst rstsrc rst 1k
* the output buffers leave their clear with the start, so that no latch of theirs starts undecided
vrstbsrc rstbsrc 0 pwl(0 0 ${start} 0 ${start_end} {vdd})
rrstb rstbsrc rstb 1k

xring vctl en ${band} r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring
xdiv r0 ${divide} rst fb vdd 0 div
xobuf r0 r2 r4 r6 vdd rstb ck0 ck90 ck180 ck270 vdd 0 obuf

* output loads and wire load, as in pll
cload0 ck0 0 20f
cload90 ck90 0 20f
cload180 ck180 0 20f
cload270 ck270 0 20f
cw_r0 r0 0 {cwire}
cw_r1 r1 0 {cwire}
cw_r2 r2 0 {cwire}
cw_r3 r3 0 {cwire}
cw_r4 r4 0 {cwire}
cw_r5 r5 0 {cwire}
cw_r6 r6 0 {cwire}
cw_r7 r7 0 {cwire}

.option method=trap chgtol=1e-17 klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(r0) v(fb)
tran 1p ${stop} 0 ${max_step}
wrdata wave.txt v(r0) v(fb)
echo bench finished
.endc
