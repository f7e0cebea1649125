* ring: behavioural oscillator, f = f0 (1 + kv (vctl - vmid)) while en is high
.subckt ring vctl en band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
bfreq vss phase i={ring_f0*1e-9}*(1+{ring_kv}*(v(vctl)-{ring_vmid}))*(v(en)>{vdd/2})
cphase phase vss 1e-9
* a DC path for the operating point
rphase phase vss 1e15
.ic v(phase)={ring_phase0}
b0 p0 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-0/8))))
b1 p1 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-1/8))))
b2 p2 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-2/8))))
b3 p3 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-3/8))))
b4 p4 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-4/8))))
b5 p5 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-5/8))))
b6 p6 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-6/8))))
b7 p7 vss v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*(v(phase)-7/8))))
.ends ring
