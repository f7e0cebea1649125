* fdc: flash frequency-to-digital converter
.subckt fdc ref en fine band0 band1 band2 p0 p1 p2 v1 v2 v3 v4 v5 m12 m23 m34 m45 q0 q1 q2 q3 q4 vdd vss

* replica levels
* fine low puts replicas 1 to 4 on v1 to v4, fine high on the midpoints above them. fine only
* changes while en is low, so a replica's level has the whole stop to settle.
Nfbn fineb fine vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ eight switch gates
Nfbp fineb fine vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc1n lev1 fineb v1 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ the ring input is within 0.02 mV of its level 0.1 ns after fine moves at ss
Nc1p lev1 fine v1 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf1n lev1 fine m12 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf1p lev1 fineb m12 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc2n lev2 fineb v2 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc2p lev2 fine v2 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf2n lev2 fine m23 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf2p lev2 fineb m23 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc3n lev3 fineb v3 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc3p lev3 fine v3 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf3n lev3 fine m34 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf3p lev3 fineb m34 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc4n lev4 fineb v4 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nc4p lev4 fine v4 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf4n lev4 fine m45 vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nf4p lev4 fineb m45 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* timing and integrator bias
xtime ref en rst start twin smp cmp ib vdd vss ftime

* level 1: q0 is high while the replica at lev1 runs below N x 250 MHz
xring1 lev1 en band0 band1 band2 ck1 vdd vss rring
xwin1 ck1 start p0 p1 p2 win1 vdd vss fwin
xrep1 win1 rst smp ib rep1 vdd vss fvc
xtgt1 twin rst smp ib tgt1 vdd vss fvc
xcmp1 tgt1 rep1 cmp q0 vdd vss fcmp

* level 2: q1 is high while the replica at lev2 runs below N x 250 MHz
xring2 lev2 en band0 band1 band2 ck2 vdd vss rring
xwin2 ck2 start p0 p1 p2 win2 vdd vss fwin
xrep2 win2 rst smp ib rep2 vdd vss fvc
xtgt2 twin rst smp ib tgt2 vdd vss fvc
xcmp2 tgt2 rep2 cmp q1 vdd vss fcmp

* level 3: q2 is high while the replica at lev3 runs below N x 250 MHz
xring3 lev3 en band0 band1 band2 ck3 vdd vss rring
xwin3 ck3 start p0 p1 p2 win3 vdd vss fwin
xrep3 win3 rst smp ib rep3 vdd vss fvc
xtgt3 twin rst smp ib tgt3 vdd vss fvc
xcmp3 tgt3 rep3 cmp q2 vdd vss fcmp

* level 4: q3 is high while the replica at lev4 runs below N x 250 MHz
xring4 lev4 en band0 band1 band2 ck4 vdd vss rring
xwin4 ck4 start p0 p1 p2 win4 vdd vss fwin
xrep4 win4 rst smp ib rep4 vdd vss fvc
xtgt4 twin rst smp ib tgt4 vdd vss fvc
xcmp4 tgt4 rep4 cmp q3 vdd vss fcmp

* level 5: q4 is high while the replica at v5 runs below N x 250 MHz
xring5 v5 en band0 band1 band2 ck5 vdd vss rring
xwin5 ck5 start p0 p1 p2 win5 vdd vss fwin
xrep5 win5 rst smp ib rep5 vdd vss fvc
xtgt5 twin rst smp ib tgt5 vdd vss fvc
xcmp5 tgt5 rep5 cmp q4 vdd vss fcmp

* wire load
cwfineb fineb vss {cwire}
cwlev1 lev1 vss {cwire}
cwlev2 lev2 vss {cwire}
cwlev3 lev3 vss {cwire}
cwlev4 lev4 vss {cwire}
cwrst rst vss {cwire}
cwstart start vss {cwire}
cwtwin twin vss {cwire}
cwsmp smp vss {cwire}
cwcmp cmp vss {cwire}
cwib ib vss {cwire}
cwck1 ck1 vss {cwire}
cwck2 ck2 vss {cwire}
cwck3 ck3 vss {cwire}
cwck4 ck4 vss {cwire}
cwck5 ck5 vss {cwire}
cwwin1 win1 vss {cwire}
cwwin2 win2 vss {cwire}
cwwin3 win3 vss {cwire}
cwwin4 win4 vss {cwire}
cwwin5 win5 vss {cwire}
cwrep1 rep1 vss {cwire}
cwrep2 rep2 vss {cwire}
cwrep3 rep3 vss {cwire}
cwrep4 rep4 vss {cwire}
cwrep5 rep5 vss {cwire}
cwtgt1 tgt1 vss {cwire}
cwtgt2 tgt2 vss {cwire}
cwtgt3 tgt3 vss {cwire}
cwtgt4 tgt4 vss {cwire}
cwtgt5 tgt5 vss {cwire}
.ends fdc
