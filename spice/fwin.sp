* fwin: replica window of exactly N replica cycles
.subckt fwin ck start p0 p1 p2 win vdd vss

* input restore and clock hold, as in the feedback divider
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ restores the replica swing
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nclrn clr start vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ clear while start is low
Nclrp clr start vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nckgp1 ckgp ckb vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ series pull-up of the nor, doubled
Nckgp2 ckg clr ckgp vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ as above
Nckgn1 ckg ckb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the first cell's clock
Nckgn2 ckg clr vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ holds the clock low while cleared
Nckgt ckgp clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the nor's inner node low while cleared

* modular chain, a copy of the feedback divider
Xcell0 ckg mod1 p0 out0 mod0 vdd vss div23
Xcell1 out0 mod2 p1 out1 mod1 vdd vss div23
Xcell2 out1 vdd p2 out2 mod2 vdd vss div23

* clear
* From the cleared state the first pulse on mod0 comes a fixed number of cycles after the clock is
* released, and the next one exactly N cycles later, so the window runs from one to the other.
Nclr0 out0 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ only has to win against leakage
Nclr1 mod0 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nclr2 out1 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nclr3 mod1 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nclr4 out2 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nclr5 mod2 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* flop clocks from the divider pulse
Nfbbn fbb mod0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeps the state node lightly loaded
Nfbbp fbb mod0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfbcn fbc fbb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ eight switch gates
Nfbcp fbc fbb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* opening flop, set by the first divider pulse
Ntm1n m1 fbb start vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm1p m1 fbc start vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb1n1 mb1 m1 mbm1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with start, so a clear loads a zero
Nmb1n2 mbm1 start vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb1p1 mb1 start vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb1p2 mb1 m1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx1n mx1 mb1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx1p mx1 mb1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm1n m1 fbc mx1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm1p m1 fbb mx1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts1n sl1 fbc mb1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
Nts1p sl1 fbb mb1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1n1 f1 sl1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq1n2 f1 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1p1 qm1 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1p2 f1 sl1 qm1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq1t qm1 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the nor's inner node low while cleared
Nsx1n sx1 f1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx1p sx1 f1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs1n sl1 fbb sx1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs1p sl1 fbc sx1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* closing flop, set by the second
Ntm2n m2 fbb f1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master input switch
Ntm2p m2 fbc f1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb2n1 mb2 m2 mbm2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nand with start, so a clear loads a zero
Nmb2n2 mbm2 start vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb2p1 mb2 start vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmb2p2 mb2 m2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nmx2n mx2 mb2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master feedback
Nmx2p mx2 mb2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm2n m2 fbc mx2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfm2p m2 fbb mx2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nts2n sl2 fbc mb2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave input switch
Nts2p sl2 fbb mb2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2n1 f2 sl2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor with the clear
Nq2n2 f2 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2p1 qm2 clr vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2p2 f2 sl2 qm2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nq2t qm2 clr vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsx2n sx2 f2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave feedback
Nsx2p sx2 f2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs2n sl2 fbb sx2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfs2p sl2 fbc sx2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* window, opening through one inverter and a nor and closing through the nor alone, as twin does
Nf1bn f1b f1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ matches the s2b inverter of the target window
Nf1bp f1b f1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nwinn1 win f1b vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ one integrator switch pair
Nwinn2 win f2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nwinp1 winm f1b vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two in series
Nwinp2 win f2 winm vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* wire load
cwckb ckb vss {cwire}
cwclr clr vss {cwire}
cwckgp ckgp vss {cwire}
cwckg ckg vss {cwire}
cwout0 out0 vss {cwire}
cwout1 out1 vss {cwire}
cwout2 out2 vss {cwire}
cwmod0 mod0 vss {cwire}
cwmod1 mod1 vss {cwire}
cwmod2 mod2 vss {cwire}
cwfbb fbb vss {cwire}
cwfbc fbc vss {cwire}

cwm1 m1 vss {cwire}
cwmb1 mb1 vss {cwire}
cwmbm1 mbm1 vss {cwire}
cwmx1 mx1 vss {cwire}
cwsl1 sl1 vss {cwire}
cwqm1 qm1 vss {cwire}
cwsx1 sx1 vss {cwire}
cwf1 f1 vss {cwire}
cwm2 m2 vss {cwire}
cwmb2 mb2 vss {cwire}
cwmbm2 mbm2 vss {cwire}
cwmx2 mx2 vss {cwire}
cwsl2 sl2 vss {cwire}
cwqm2 qm2 vss {cwire}
cwsx2 sx2 vss {cwire}
cwf2 f2 vss {cwire}
cwf1b f1b vss {cwire}
cwwinm winm vss {cwire}
.ends fwin
