* rring: replica of the main ring at a fixed control level
.subckt rring vlev en band0 band1 band2 ck vdd vss

* the main ring itself, with its own bias at vlev
* A half-size copy saves power only during the 24 ns of a conversion, and tracks the main ring
* worse because the wire load and the single-fin devices do not scale, so the replica is a full copy.
Xring vlev en band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring

* loads as the main ring sees them: divider and buffer inputs on p0, buffer inputs on p2, p4, p6
Nckan cka p0 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ restores p0 for fwin, as the divider input
Nckap cka p0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nckn ck cka vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the fwin input
Nckp ck cka vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl0n l0 p0 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ dummy of the buffer input
Nl0p l0 p0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl2n l2 p2 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl2p l2 p2 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl4n l4 p4 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl4p l4 p4 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl6n l6 p6 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nl6p l6 p6 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* wire load, the phases as in the loop's top level
cwp0 p0 vss {cwire}
cwp1 p1 vss {cwire}
cwp2 p2 vss {cwire}
cwp3 p3 vss {cwire}
cwp4 p4 vss {cwire}
cwp5 p5 vss {cwire}
cwp6 p6 vss {cwire}
cwp7 p7 vss {cwire}
cwcka cka vss {cwire}
cwl0 l0 vss {cwire}
cwl2 l2 vss {cwire}
cwl4 l4 vss {cwire}
cwl6 l6 vss {cwire}
.ends rring
