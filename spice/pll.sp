* pll: analog top of the loop, converter aside
.subckt pll ref pfd_en win win2 code0 code1 code2 code3 bias_en band0 band1 band2 ring_en
+ p0 p1 p2 div_rst fb sel0 sel1 sel2 sel3 pre_go pre_done gate rstb ck0 ck90 ck180 ck270
+ wdog_en wdog_ck v1 v2 v3 v4 v5 vctl vz vdd vss

* detector and pump
xpfd ref fb pfd_en up upb dn dnb win win2 vdd vss pfd
xbias bias_en ib vdd vss cpbias
xcp up upb dn dnb code0 code1 code2 code3 vctl ib vdd vss cp
xlf vctl vz vss lf

* precharge from the ladder
xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd vss ladder
xpre v1 v2 v3 v4 v5 m12 m23 m34 m45 mid sel0 sel1 sel2 sel3 pre_go vctl vz pre_done vdd vss pre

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
cw_m12 m12 vss {cwire}
cw_m23 m23 vss {cwire}
cw_m34 m34 vss {cwire}
cw_m45 m45 vss {cwire}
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
