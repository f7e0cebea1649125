* lf: second-order passive loop filter, with R halved during the acquisition boost
.subckt lf vctl vz boost vdd vss
r1 vctl vz {4k*rscale}
c1 vz vss {20p*cscale}
c2 vctl vss {1.25p*cscale}

* boost path
* With boost high a second resistor joins R through a transmission gate. Both ends of the gate
* sit near vz at rest, so its off-state channel leakage only shunts R.
rboost vctl bx {3.2k*rscale} $ with the gate's 0.5 to 1.3 kOhm the parallel stays within 4 % of R / 2
Nbsn bx boost vz vss nmos_slvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ slvt, still on with vz at 0.5 V at ss
Nbsp bx boostb vz vdd pmos_slvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ slvt, still on with vz at 0.2 V at ss
Nbip boostb boost vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Nbin boostb boost vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum

* wire load
cwbx bx vss {cwire}
cwboostb boostb vss {cwire}
.ends lf
