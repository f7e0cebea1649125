* pll: analog top of the loop, converter aside
.subckt pll ref pfd_en win win2 code0 code1 code2 code3 code4 boost bias_en band0 band1 band2 ring_en
+ p0 p1 p2 div_rst fb sel0 sel1 sel2 sel3 pre_go pre_done gate rstb ck0 ck90 ck180 ck270
+ wdog_en wdog_ck v1 v2 v3 v4 v5 m12 m23 m34 m45 vctl vz vdd vss

* detector and pump
xpfd ref fb pfd_en up upb dn dnb win win2 vdd vss pfd
xbias bias_en ib vdd vss cpbias
xcp up upb dn dnb code0 code1 code2 code3 code4 vctl ib vdd vss cp
xlf vctl vz boost vdd vss lf

* precharge from the ladder
xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 t0 t1 t2 t3 t4 t5 t6 t7 mid vdd vss ladder
xpre t0 t1 t2 t3 t4 t5 t6 t7 v1 v5 mid sel0 sel1 sel2 sel3 pre_go vctl vz pre_done vdd vss pre

* oscillator, feedback divider, output gates
xring vctl ring_en band0 band1 band2 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss ring
xdiv r0 p0 p1 p2 div_rst fb vdd vss div
xobuf r0 r2 r4 r6 gate rstb ck0 ck90 ck180 ck270 vdd vss obuf
xwdog wdog_en wdog_ck vdd vss wdog

* wire load
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_ib ib vss {cwire}
cw_t0 t0 vss {cwire}
cw_t1 t1 vss {cwire}
cw_t2 t2 vss {cwire}
cw_t3 t3 vss {cwire}
cw_t4 t4 vss {cwire}
cw_t5 t5 vss {cwire}
cw_t6 t6 vss {cwire}
cw_t7 t7 vss {cwire}
cw_mid mid vss {cwire}
cw_r0 r0 vss {cwire}
cw_r1 r1 vss {cwire}
cw_r2 r2 vss {cwire}
cw_r3 r3 vss {cwire}
cw_r4 r4 vss {cwire}
cw_r5 r5 vss {cwire}
cw_r6 r6 vss {cwire}
cw_r7 r7 vss {cwire}
.ends pll
