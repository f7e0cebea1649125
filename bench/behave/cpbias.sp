* cpbias: behavioural stand-in, ib unused by the behavioural pump
.subckt cpbias en ib vdd vss
rib ib vss 1meg
.ends cpbias
