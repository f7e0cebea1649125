* fvc: current-integrator frequency-to-voltage converter
.subckt fvc win rst smp ib out vdd vss

* control inverters
Nrstbn rstb rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ drives two small gates
Nrstbp rstb rst vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nwinbn winb win vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ drives the dump switch alone
Nwinbp winb win vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsmpbn smpb smp vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ drives one switch gate
Nsmpbp smpb smp vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* integrator, reset to vdd and discharged by the mirror while win is high
* The source is long and wide because its mismatch against the neighbouring integrator is the
* decision error itself: 10 fins at 840 nm give about 0.75 mV of threshold sigma.
Nreset x rstb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ refills 220 fF well within the reset period
Nsource cs ib vss vss nmos_lvt l=840n nfin=5 nf=2 asej=2.145e-15 adej=1.073e-15 psej=7.25e-07 pdej=3.3e-07 $ mirror of the bias diode, about 10 uA
Nsteer x win cs vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ steering pair keeps cs steady across the window
Ndump vdd winb cs vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
cint x vss {220f*cscale} $ near 170 mV of swing in one reference period at tt

* follower, sampled onto the series hold capacitor
Nfollow vdd x y vss nmos_slvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ slvt leaves room for the bias device at the lowest x
Nfbias y ib vss vss nmos_lvt l=840n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ about 2 uA from the same bias
Nsmpn y smp z vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ small switch, matched charge on every integrator
Nsmpp y smpb z vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* correlated double sampling: out is clamped to vdd while the follower shows the reset level,
* so out then moves by the follower's change alone and the follower's offset drops out
chold z out {50f*cscale} $ large against the comparator input, so little of the step is lost
Nclamp out rstb vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clamp only has to settle within the reset period

* wire load
cwrstb rstb vss {cwire}
cwwinb winb vss {cwire}
cwsmpb smpb vss {cwire}
cwx x vss {cwire}
cwcs cs vss {cwire}
cwy y vss {cwire}
cwz z vss {cwire}
.ends fvc
