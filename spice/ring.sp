* ring: four-stage dual-loop ring oscillator with its own bias
.subckt ring vctl en band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Xbias vctl en vb vdd vss vco_bias

* stages, the skip inputs come from two stages back
Xstage0 p7 p3 p6 p2 p0 p4 band0 band1 band2 vb vdd vss vco_cell
Xstage1 p0 p4 p7 p3 p1 p5 band0 band1 band2 vb vdd vss vco_cell
Xstage2 p1 p5 p0 p4 p2 p6 band0 band1 band2 vb vdd vss vco_cell
Xstage3 p2 p6 p1 p5 p3 p7 band0 band1 band2 vb vdd vss vco_cell

* hold while stopped
* With the headers off, every node low is the only state in which no device fights. Starting from
* there the ring sits in a metastable common-mode state for several periods, so p0 to p3 are
* released about 100 ps after the rest. By then p4 to p7 are high and the ring starts at once.
Nenbn enb en vss vss nmos_lvt l=21n nfin=1 $ minimum, drives four gates
Nenbp enb en vdd vdd pmos_lvt l=21n nfin=2 $ releases p4 to p7 quickly
Rlate en enslow {30k*rscale} $ with Clate, about 100 ps of release delay
Clate enslow vss {4f*cscale} $ with Rlate
Nlaten late enslow vss vss nmos_lvt l=21n nfin=1 $ minimum, drives four gates
Nlatep late enslow vdd vdd pmos_lvt l=21n nfin=1 $ minimum
Nhold0 p0 late vss vss nmos_lvt l=21n nfin=2 $ fixes the level against leakage only
Nhold1 p1 late vss vss nmos_lvt l=21n nfin=2 $ as p0
Nhold2 p2 late vss vss nmos_lvt l=21n nfin=2 $ as p0
Nhold3 p3 late vss vss nmos_lvt l=21n nfin=2 $ as p0
Nhold4 p4 enb vss vss nmos_lvt l=21n nfin=2 $ as p0
Nhold5 p5 enb vss vss nmos_lvt l=21n nfin=2 $ as p0
Nhold6 p6 enb vss vss nmos_lvt l=21n nfin=2 $ as p0
Nhold7 p7 enb vss vss nmos_lvt l=21n nfin=2 $ as p0

* wire load
Cwvb vb vss {cwire}
Cwenb enb vss {cwire}
Cwenslow enslow vss {cwire}
Cwlate late vss {cwire}
.ends ring
