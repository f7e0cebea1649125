* pre: behavioural stand-in, switched off
.subckt pre v1 v2 v3 v4 v5 m12 m23 m34 m45 mid sel0 sel1 sel2 sel3 go vctl vz done vdd vss
rdone done vss 1meg
.ends pre
