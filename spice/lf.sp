* lf: second-order passive loop filter
.subckt lf vctl vz vss
r1 vctl vz {4k*rscale}
c1 vz vss {20p*cscale}
c2 vctl vss {1.25p*cscale}
.ends lf
