* ring: four-stage dual-loop ring oscillator with its own bias
.subckt ring vctl en band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Xbias vctl en vb vdd vss vco_bias

* stages, the skip inputs come from two stages back
Xstage0 p7 p3 p6 p2 p0 p4 bank0 bank1 bank2 vb vdd vss vco_cell
Xstage1 p0 p4 p7 p3 p1 p5 bank0 bank1 bank2 vb vdd vss vco_cell
Xstage2 p1 p5 p0 p4 p2 p6 bank0 bank1 bank2 vb vdd vss vco_cell
Xstage3 p2 p6 p1 p5 p3 p7 bank0 bank1 bank2 vb vdd vss vco_cell

* bank lines, each the inverse of its band bit, so a capacitor is in while its bit is low
* Each line carries the channel charge of its bank devices. The eight phases spread it evenly over
* the cycle, so little is left on the line, but it settles within about 0.2 ns of a band change.
Nline0n bank0 band0 vss vss nmos_lvt l=21n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ drives 280 bank fins
Nline0p bank0 band0 vdd vdd pmos_lvt l=21n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ as above
Nline1n bank1 band1 vss vss nmos_lvt l=21n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ drives 616 bank fins
Nline1p bank1 band1 vdd vdd pmos_lvt l=21n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ as above
Nline2n bank2 band2 vss vss nmos_lvt l=21n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ drives 1304 bank fins
Nline2p bank2 band2 vdd vdd pmos_lvt l=21n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ as above

* hold while stopped
* With the headers off, every node low is the only state in which no device fights. Starting from
* there the ring sits in a metastable common-mode state for several periods, so p0 to p3 are
* released about 100 ps after the rest. By then p4 to p7 are high and the ring starts at once.
Nenbn enb en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives four gates
Nenbp enb en vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ releases p4 to p7 quickly
Rlate en enslow {30k*rscale} $ with Clate, about 100 ps of release delay
Clate enslow vss {4f*cscale} $ with Rlate
Nlaten late enslow vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives four gates
Nlatep late enslow vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Nhold0 p0 late vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ fixes the level against leakage only
Nhold1 p1 late vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0
Nhold2 p2 late vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0
Nhold3 p3 late vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0
Nhold4 p4 enb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0
Nhold5 p5 enb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0
Nhold6 p6 enb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0
Nhold7 p7 enb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as p0

* wire load
Cwvb vb vss {cwire}
Cwbank0 bank0 vss {cwire}
Cwbank1 bank1 vss {cwire}
Cwbank2 bank2 vss {cwire}
Cwenb enb vss {cwire}
Cwenslow enslow vss {cwire}
Cwlate late vss {cwire}
.ends ring
