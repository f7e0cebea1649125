* obuf: behavioural gate, each phase passed while gate is high
.subckt obuf p0 p2 p4 p6 gate rstb ck0 ck90 ck180 ck270 vdd vss
bopen open vss v={vdd}*(v(gate)>vdd/2)*(v(rstb)>vdd/2)
b0 ck0 vss v=v(p0)*v(open)/{vdd}
b90 ck90 vss v=v(p2)*v(open)/{vdd}
b180 ck180 vss v=v(p4)*v(open)/{vdd}
b270 ck270 vss v=v(p6)*v(open)/{vdd}
.ends obuf
