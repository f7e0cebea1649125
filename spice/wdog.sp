* wdog: always-on watchdog oscillator
.subckt wdog en ck vdd vss

* five-stage ring, the first stage a nand with en
* Each stage drives a capacitor through long rvt devices, so the ring runs near 0.5 GHz on a few
* microamps.
Npe0 r0 en vdd vdd pmos_rvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds r0 high while disabled
Np0 r0 r4 vdd vdd pmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ long and weak to set the stage delay
Nn0 r0 r4 n0 vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nne0 n0 en vss vss nmos_rvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ enable in the pull-down stack
Np1 r1 r0 vdd vdd pmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ long and weak to set the stage delay
Nn1 r1 r0 vss vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Np2 r2 r1 vdd vdd pmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nn2 r2 r1 vss vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Np3 r3 r2 vdd vdd pmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nn3 r3 r2 vss vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Np4 r4 r3 vdd vdd pmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nn4 r4 r3 vss vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
C0 r0 vss {6f*cscale} $ stage load
C1 r1 vss {6f*cscale} $ as above
C2 r2 vss {6f*cscale} $ as above
C3 r3 vss {6f*cscale} $ as above
C4 r4 vss {6f*cscale} $ as above

* output buffer
Nbn ckb r4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ light load on the ring
Nbp ckb r4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Non ck ckb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the detector flops
Nop ck ckb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* wire load
Cwr0 r0 vss {cwire}
Cwr1 r1 vss {cwire}
Cwr2 r2 vss {cwire}
Cwr3 r3 vss {cwire}
Cwr4 r4 vss {cwire}
Cwn0 n0 vss {cwire}
Cwckb ckb vss {cwire}
.ends wdog
