* two-stage ring for the noise bench's netlist reader
.subckt vco_cell inp inn skp skn outp outn band0 band1 band2 vb vdd vss
Nhead rail vb vdd vdd pmos_lvt l=42n nfin=4 $ header
Nup outp inn rail vdd pmos_lvt l=21n
+ nfin=2
Ndown outp inn vss vss nmos_lvt l=21n nfin=2
Nother outn inp vss vss nmos_lvt l=21n nfin=2
* a comment
Cw rail vss {cwire}
.ends vco_cell
.subckt ring vctl en band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Xbias vctl en vb vdd vss vco_bias
Xfirst p7 p3 p6 p2 p1 p5 band0 band1 band2 vb vdd vss vco_cell
Xsecond p1 p5 p7 p3 p0 p4 band0 band1 band2 vb vdd vss vco_cell
.ends ring
.subckt vco_bias vctl en vb vdd vss
Ndiode vb vb vdd vdd pmos_lvt l=42n nfin=4
Nctl vb vctl vss vss nmos_lvt l=42n nfin=4
.ends vco_bias
