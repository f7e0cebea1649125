* fvc: current-integrator frequency-to-voltage converter
.subckt fvc win rst smp ib out vdd vss

* control inverters
Nrstbn rstb rst vss vss nmos_lvt l=21n nfin=1 $ drives two small gates
Nrstbp rstb rst vdd vdd pmos_lvt l=21n nfin=1 $ as above
Nwinbn winb win vss vss nmos_lvt l=21n nfin=1 $ drives the dump switch alone
Nwinbp winb win vdd vdd pmos_lvt l=21n nfin=1 $ as above
Nsmpbn smpb smp vss vss nmos_lvt l=21n nfin=1 $ drives one switch gate
Nsmpbp smpb smp vdd vdd pmos_lvt l=21n nfin=1 $ as above

* integrator, reset to vdd and discharged by the mirror while win is high
* The source is long and wide because its mismatch against the neighbouring integrator is the
* decision error itself: 10 fins at 840 nm give about 0.75 mV of threshold sigma.
Nreset x rstb vdd vdd pmos_lvt l=21n nfin=2 $ refills 220 fF well within the reset period
Nsource cs ib vss vss nmos_lvt l=840n nfin=5 nf=2 $ mirror of the bias diode, about 10 uA
Nsteer x win cs vss nmos_lvt l=21n nfin=2 $ steering pair keeps cs steady across the window
Ndump vdd winb cs vss nmos_lvt l=21n nfin=2 $ as above
cint x vss {220f*cscale} $ near 170 mV of swing in one reference period at tt

* follower, sampled onto the series hold capacitor
Nfollow vdd x y vss nmos_slvt l=42n nfin=4 $ slvt leaves room for the bias device at the lowest x
Nfbias y ib vss vss nmos_lvt l=840n nfin=2 $ about 2 uA from the same bias
Nsmpn y smp z vss nmos_lvt l=21n nfin=1 $ small switch, matched charge on every integrator
Nsmpp y smpb z vdd pmos_lvt l=21n nfin=1 $ as above

* correlated double sampling: out is clamped to vdd while the follower shows the reset level,
* so out then moves by the follower's change alone and the follower's offset drops out
chold z out {50f*cscale} $ large against the comparator input, so little of the step is lost
Nclamp out rstb vdd vdd pmos_lvt l=21n nfin=1 $ clamp only has to settle within the reset period

* wire load
cwrstb rstb vss {cwire}
cwwinb winb vss {cwire}
cwsmpb smpb vss {cwire}
cwx x vss {cwire}
cwcs cs vss {cwire}
cwy y vss {cwire}
cwz z vss {cwire}
.ends fvc
