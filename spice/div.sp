* div: divide by 8 to 15 from three 2/3 cells
.subckt div ck p0 p1 p2 rst fb vdd vss

* input restore
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 $ restores the ring swing
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 $ as above
Nckrn ckr ckb vss vss nmos_lvt l=21n nfin=1 $ only drives the hold latch
Nckrp ckr ckb vdd vdd pmos_lvt l=21n nfin=1 $ as above
Nrstbn rstb rst vss vss nmos_lvt l=21n nfin=1 $ one gate load
Nrstbp rstb rst vdd vdd pmos_lvt l=21n nfin=1 $ as above

* hold latch, open while ck is low
* Releasing rst through a latch that opens only while ck is low makes the first counted edge the first
* rising edge of ck after release, whichever level the stopped ring left on ck. The first fb rising
* edge then follows the eighth rising edge of ck after rst falls, at every ratio.
Nhip hip rstb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nhis hm ckr hip vdd pmos_lvt l=21n nfin=1 $ as above
Nhrs hm ckb hin vss nmos_lvt l=21n nfin=1 $ as above
Nhin hin rstb vss vss nmos_lvt l=21n nfin=1 $ as above
Nhop hoa hm vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nhor hq rst hoa vdd pmos_lvt l=21n nfin=2 $ as above
Nhon hq hm vss vss nmos_lvt l=21n nfin=1 $ minimum
Nhoc hq rst vss vss nmos_lvt l=21n nfin=1 $ clears the latch at once
Nhfp hfp hq vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nhfs hm ckb hfp vdd pmos_lvt l=21n nfin=1 $ as above
Nhgs hm ckr hfn vss nmos_lvt l=21n nfin=1 $ as above
Nhfn hfn hq vss vss nmos_lvt l=21n nfin=1 $ as above
Nhqbn hqb hq vss vss nmos_lvt l=21n nfin=1 $ static, off the clock path
Nhqbp hqb hq vdd vdd pmos_lvt l=21n nfin=1 $ as above

* gated clock, held low in reset
Nckgp1 ckgp hqb vdd vdd pmos_lvt l=21n nfin=4 $ series pull-up of the nor, doubled
Nckgp2 ckg ckb ckgp vdd pmos_lvt l=21n nfin=4 $ clock input next to the output
Nckgn1 ckg ckb vss vss nmos_lvt l=21n nfin=2 $ drives the first cell's clock
Nckgn2 ckg hqb vss vss nmos_lvt l=21n nfin=2 $ holds the clock low in reset

* modular chain, last cell always enabled
Xcell0 ckg mod1 p0 out0 mod0 vdd vss div23
Xcell1 out0 mod2 p1 out1 mod1 vdd vss div23
Xcell2 out1 vdd p2 out2 mod2 vdd vss div23

* clear
* With every cell clock held low the cell outputs float, so these devices set them without a fight.
Nclr0 out0 rst vss vss nmos_lvt l=21n nfin=1 $ only has to win against leakage
Nclr1 mod0 rst vss vss nmos_lvt l=21n nfin=1 $ as above
Nclr2 out1 rst vss vss nmos_lvt l=21n nfin=1 $ as above
Nclr3 mod1 rst vss vss nmos_lvt l=21n nfin=1 $ as above
Nclr4 out2 rst vss vss nmos_lvt l=21n nfin=1 $ as above
Nclr5 mod2 rst vss vss nmos_lvt l=21n nfin=1 $ as above

* output buffer
Nfbbn fbb mod0 vss vss nmos_lvt l=21n nfin=1 $ keeps the state node lightly loaded
Nfbbp fbb mod0 vdd vdd pmos_lvt l=21n nfin=1 $ as above
Nfbn fb fbb vss vss nmos_lvt l=21n nfin=3 $ drives the detector input
Nfbp fb fbb vdd vdd pmos_lvt l=21n nfin=3 $ as above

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
.ends div
