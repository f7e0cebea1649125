* ftime: conversion timing and integrator bias
.subckt ftime ref en rst start twin smp cmp ib vdd vss

* reference clock and clear
Nrefbn ckb ref vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ restores the reference edge, ten switch gates
Nrefbp ckb ref vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nckn ck ckb vss vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ ten switch gates and the bias switches
Nckp ck ckb vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above
Nclrn clr en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ fifteen gates
Nclrp clr en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* shift register, one stage a reference period after en
* Static stages, because a single-phase flop glitches its output on an edge that loads a zero, and
* these outputs make the windows and the comparator clock.
* stage 1
Ntm1n m1 ckb en vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm1p m1 ck en vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb1n1 mb1 m1 mbm1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with en, so a clear loads a zero
Nmb1n2 mbm1 en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb1p1 mb1 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb1p2 mb1 m1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx1n mx1 mb1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx1p mx1 mb1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm1n m1 ck mx1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm1p m1 ckb mx1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts1n sl1 ck mb1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
Nts1p sl1 ckb mb1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1n1 s1 sl1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq1n2 s1 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1p1 qm1 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1p2 s1 sl1 qm1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1t qm1 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the nor's inner node low while cleared
Nsx1n sx1 s1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx1p sx1 s1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs1n sl1 ckb sx1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs1p sl1 ck sx1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* stage 2
Ntm2n m2 ckb s1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm2p m2 ck s1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb2n1 mb2 m2 mbm2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with en, so a clear loads a zero
Nmb2n2 mbm2 en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb2p1 mb2 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb2p2 mb2 m2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx2n mx2 mb2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx2p mx2 mb2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm2n m2 ck mx2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm2p m2 ckb mx2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts2n sl2 ck mb2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
Nts2p sl2 ckb mb2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2n1 s2 sl2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq2n2 s2 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2p1 qm2 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2p2 s2 sl2 qm2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2t qm2 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsx2n sx2 s2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx2p sx2 s2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs2n sl2 ckb sx2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs2p sl2 ck sx2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* stage 3
Ntm3n m3 ckb s2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm3p m3 ck s2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb3n1 mb3 m3 mbm3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with en, so a clear loads a zero
Nmb3n2 mbm3 en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb3p1 mb3 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb3p2 mb3 m3 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx3n mx3 mb3 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx3p mx3 mb3 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm3n m3 ck mx3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm3p m3 ckb mx3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts3n sl3 ck mb3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
Nts3p sl3 ckb mb3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq3n1 s3 sl3 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq3n2 s3 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq3p1 qm3 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq3p2 s3 sl3 qm3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq3t qm3 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsx3n sx3 s3 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx3p sx3 s3 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs3n sl3 ckb sx3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs3p sl3 ck sx3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* stage 4
Ntm4n m4 ckb s3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm4p m4 ck s3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb4n1 mb4 m4 mbm4 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with en, so a clear loads a zero
Nmb4n2 mbm4 en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb4p1 mb4 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb4p2 mb4 m4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx4n mx4 mb4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx4p mx4 mb4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm4n m4 ck mx4 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm4p m4 ckb mx4 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts4n sl4 ck mb4 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
Nts4p sl4 ckb mb4 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq4n1 s4 sl4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq4n2 s4 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq4p1 qm4 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq4p2 s4 sl4 qm4 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq4t qm4 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsx4n sx4 s4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx4p sx4 s4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs4n sl4 ckb sx4 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs4p sl4 ck sx4 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* stage 5
Ntm5n m5 ckb s4 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm5p m5 ck s4 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb5n1 mb5 m5 mbm5 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with en, so a clear loads a zero
Nmb5n2 mbm5 en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb5p1 mb5 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb5p2 mb5 m5 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx5n mx5 mb5 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx5p mx5 mb5 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm5n m5 ck mx5 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm5p m5 ckb mx5 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts5n sl5 ck mb5 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
* integrator reset, released one period after en
Nrstn rst s1 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ ten reset inverters
Nrstp rst s1 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* start, a period later
Ns2bn s2b s2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ same path as the window opening in fwin
Ns2bp s2b s2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nstartn start s2b vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ five fwin inputs
Nstartp start s2b vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* target window, exactly one reference period
* Built like the replica windows in fwin, opening through one inverter and a nor and closing
* through the nor alone, so that the edge delays match.
Ntwn1 twin s2b vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ five integrator switch pairs
Ntwn2 twin s3 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ntwp1 twm s2b vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two in series
Ntwp2 twin s3 twm vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* hold and compare, four periods after start
* smp leads cmp by one gate, and on a clear s1 falls before smp rises, so cmp never glitches.
Nsmpn smp s5 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ ten switch inverters
Nsmpp smp s5 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncmpn1 cmp s1 cmpm vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nand, five comparator clocks
Ncmpn2 cmpm smp vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncmpp1 cmp s1 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncmpp2 cmp smp vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* integrator bias from a switched capacitor at the reference rate
* Each period csw takes vdd - V(ibr) of charge to the diode, so the integrators' swing is a
* capacitor ratio times that voltage. rfilt and cfilt take the 250 MHz ripple off ib.
Nscp sc ck vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ charges csw while ref is low
Nscn sc ck ibr vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ empties it into the diode while ref is high
Nscq sc ckb ibr vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ completes the transfer near the diode voltage
csw sc vss {200f*cscale} $ about 10 uA into the diode at tt
Ndiode ibr ibr vss vss nmos_lvt l=840n nfin=5 nf=2 asej=2.145e-15 adej=1.073e-15 psej=7.25e-07 pdej=3.3e-07 $ same device as the integrator sources
craw ibr vss {1p*cscale} $ keeps each charge packet to about 30 mV
rfilt ibr ib {50k*rscale} $ with cfilt, 25 ns against 4 ns of ripple
cfilt ib vss {0.5p*cscale} $ as above

* wire load
cwckb ckb vss {cwire}
cwck ck vss {cwire}
cwclr clr vss {cwire}
Nts5p sl5 ckb mb5 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq5n1 s5 sl5 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq5n2 s5 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq5p1 qm5 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq5p2 s5 sl5 qm5 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq5t qm5 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsx5n sx5 s5 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx5p sx5 s5 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs5n sl5 ckb sx5 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs5p sl5 ck sx5 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

cwm1 m1 vss {cwire}
cwmb1 mb1 vss {cwire}
cwmbm1 mbm1 vss {cwire}
cwmx1 mx1 vss {cwire}
cwsl1 sl1 vss {cwire}
cwqm1 qm1 vss {cwire}
cwsx1 sx1 vss {cwire}
cwm2 m2 vss {cwire}
cwmb2 mb2 vss {cwire}
cwmbm2 mbm2 vss {cwire}
cwmx2 mx2 vss {cwire}
cwsl2 sl2 vss {cwire}
cwqm2 qm2 vss {cwire}
cwsx2 sx2 vss {cwire}
cwm3 m3 vss {cwire}
cwmb3 mb3 vss {cwire}
cwmbm3 mbm3 vss {cwire}
cwmx3 mx3 vss {cwire}
cwsl3 sl3 vss {cwire}
cwqm3 qm3 vss {cwire}
cwsx3 sx3 vss {cwire}
cwm4 m4 vss {cwire}
cwmb4 mb4 vss {cwire}
cwmbm4 mbm4 vss {cwire}
cwmx4 mx4 vss {cwire}
cwsl4 sl4 vss {cwire}
cwqm4 qm4 vss {cwire}
cwsx4 sx4 vss {cwire}
cwm5 m5 vss {cwire}
cwmb5 mb5 vss {cwire}
cwmbm5 mbm5 vss {cwire}
cwmx5 mx5 vss {cwire}
cwsl5 sl5 vss {cwire}
cwqm5 qm5 vss {cwire}
cwsx5 sx5 vss {cwire}
cws1 s1 vss {cwire}
cws2 s2 vss {cwire}
cws3 s3 vss {cwire}
cws4 s4 vss {cwire}
cws5 s5 vss {cwire}
cws2b s2b vss {cwire}
cwtwm twm vss {cwire}
cwcmpm cmpm vss {cwire}
cwsc sc vss {cwire}
cwibr ibr vss {cwire}
.ends ftime
