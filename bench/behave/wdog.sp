* wdog: behavioural 0.5 GHz clock while en is high
.subckt wdog en ck vdd vss
bck ck vss v={vdd}*(v(en)>{vdd/2})*(0.5+0.5*tanh(8*sin(6.283185307*0.5e9*time)))
.ends wdog
