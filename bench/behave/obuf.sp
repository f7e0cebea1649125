* obuf: behavioural stand-in with the gate held open, each phase passed to its output
.subckt obuf p0 p2 p4 p6 gate rstb ck0 ck90 ck180 ck270 vdd vss
e0 ck0 vss p0 vss 1
e90 ck90 vss p2 vss 1
e180 ck180 vss p4 vss 1
e270 ck270 vss p6 vss 1
.ends obuf
