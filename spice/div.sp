* div: divide by 8 to 15 from three 2/3 cells
.subckt div ck p0 p1 p2 rst fb vdd vss

* input restore
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ restores the ring swing
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nckrn ckr ckb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ only drives the hold latch
Nckrp ckr ckb vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrstbn rstb rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static, the latch and the set devices
Nrstbp rstb rst vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* hold latch, open while ck is low
* Releasing rst through a latch that opens only while ck is low makes the first counted edge the first
* rising edge of ck after release, whichever level the stopped ring left on ck. The first fb rising
* edge then follows the Nth rising edge of ck after rst falls.
Nhip hip rstb vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Nhis hm ckr hip vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nhrs hm ckb hin vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nhin hin rstb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nhop hoa hm vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nhor hq rst hoa vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nhon hq hm vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Nhoc hq rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the latch at once
Nhot hoa rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the nor's inner node low in reset
Nhfp hfp hq vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nhfs hm ckb hfp vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nhgs hm ckr hfn vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nhfn hfn hq vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nhqbn hqb hq vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static, off the clock path
Nhqbp hqb hq vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* gated clock, held low in reset
Nckgp1 ckgp hqb vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ series pull-up of the nor, doubled
Nckgp2 ckg ckb ckgp vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ clock input next to the output
Nckgn1 ckg ckb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the first cell's clock
Nckgn2 ckg hqb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ holds the clock low in reset
Nckgt ckgp hqb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the inner node low in reset

* modular chain, last cell always enabled
Xcell0 ckg mod1 p0 out0 mod0 vdd vss div23
Xcell1 out0 mod2 p1 out1 mod1 vdd vss div23
Xcell2 out1 vdd p2 out2 mod2 vdd vss div23

* clear
* With every cell clock held low the cell outputs float, so these devices set them without a fight.
* Every mod is set high, which leaves a swallow pending in each cell, so the first mod0 rising edge
* comes exactly N edges after the first one that reaches the chain, as in steady state.
Nclr0 out0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ only has to win against leakage
Nset0 mod0 rstb vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nclr1 out1 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nset1 mod1 rstb vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nclr2 out2 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nset2 mod2 rstb vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* output arm, set once mod0 has fallen after release
* mod0 leaves reset high and falls on the first counted edge. fb follows mod0 only once arm is set,
* which keeps fb low through reset and that first edge. arm rises only after mod0 has fallen, and no
* later mod0 pulse can clear it, because armb is low by then.
Narmn1 arm rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ aoi, cleared by rst
Narmn2 arm mod0 armx vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds arm low until mod0 falls
Narmn3 armx armb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Narmp1 armp rst vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, arm has no timing of its own
Narmp2 arm mod0 armp vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Narmp3 arm armb armp vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Narmt armp rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the inner node low in reset
Narmbn armb arm vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Narmbp armb arm vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* output buffer
Nfbbn1 fbb mod0 fbbx vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeps the state node lightly loaded
Nfbbn2 fbbx arm vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ static in operation
Nfbbp1 fbb mod0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfbbp2 fbb arm vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds fb low until arm is set
Nfbn fb fbb vss vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives the detector input
Nfbp fb fbb vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above

* wire load
Cwckb ckb vss {cwire}
Cwckr ckr vss {cwire}
Cwrstb rstb vss {cwire}
Cwhip hip vss {cwire}
Cwhin hin vss {cwire}
Cwhm hm vss {cwire}
Cwhoa hoa vss {cwire}
Cwhq hq vss {cwire}
Cwhfp hfp vss {cwire}
Cwhfn hfn vss {cwire}
Cwhqb hqb vss {cwire}
Cwckgp ckgp vss {cwire}
Cwckg ckg vss {cwire}
Cwout0 out0 vss {cwire}
Cwout1 out1 vss {cwire}
Cwout2 out2 vss {cwire}
Cwmod0 mod0 vss {cwire}
Cwmod1 mod1 vss {cwire}
Cwmod2 mod2 vss {cwire}
Cwfbb fbb vss {cwire}
Cwfbbx fbbx vss {cwire}
Cwarm arm vss {cwire}
Cwarmx armx vss {cwire}
Cwarmp armp vss {cwire}
Cwarmb armb vss {cwire}
.ends div
