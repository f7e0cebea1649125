* cp: behavioural pump, code x iu into vctl
.subckt cp up upb dn dnb code0 code1 code2 code3 vctl ib vdd vss
bpump vss vctl i={iu}*(8*(v(code3)>{vdd/2})+4*(v(code2)>{vdd/2})+2*(v(code1)>{vdd/2})+(v(code0)>{vdd/2}))
+ *(v(up)-v(dn))/{vdd}
.ends cp
