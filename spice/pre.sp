* pre: filter precharge to a ladder tap
.subckt pre t0 t1 t2 t3 t4 t5 t6 t7 v1 v5 mid sel0 sel1 sel2 sel3 go vctl vz done vdd vss

* tap tree
* Each level passes its 1 input through an NMOS and its 0 input through a PMOS, both gated by the
* select bit itself, so the tree needs no select inverters. An off device always has its gate at
* least 0.2 V beyond both of its taps.
Nt01a s01 sel0 t0 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ slvt, still on with 0.24 V at the lowest tap at ss
Nt01b s01 sel0 t1 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ slvt, still on with 0.24 V at the highest tap at ss
Nt23a s23 sel0 t2 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt23b s23 sel0 t3 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt45a s45 sel0 t4 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt45b s45 sel0 t5 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt67a s67 sel0 t6 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt67b s67 sel0 t7 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt89a s89 sel0 v1 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt89b s89 sel0 v5 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt03a s03 sel1 s01 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt03b s03 sel1 s23 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt47a s47 sel1 s45 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt47b s47 sel1 s67 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt8ba s8b sel1 s89 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt8bb s8b sel1 mid vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above, codes 10 and 11
Nt07a s07 sel2 s03 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt07b s07 sel2 s47 vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt8fa s8f sel2 s8b vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nt8fb s8f sel2 mid vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above, codes 12 to 15
Ntapa tap sel3 s07 vdd pmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ntapb tap sel3 s8f vss nmos_slvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* go buffer
Ngbp gob go vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ minimum, a few gate loads
Ngbn gob go vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ also sinks the sources' bias unit
Ngep goen gob vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ supplies the sinks' bias unit and drives the sink switches
Ngen goen gob vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ minimum

* bias
* The comparator is biased at all times (about 40 uA at tt). Started with go, its tail would draw the
* tap input's gate charge from the ladder, which takes tens of nanoseconds to recover it.
rbias vdd nbias {55k*rscale} $ near 6 uA at tt
Nbdi nbias nbias vss vss nmos_lvt l=42n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ one comparator unit
cnbias nbias vss {50f*cscale} $ holds the tail against the input common mode
rbiasp pbias gob {28k*rscale} $ source unit near 10 uA, only while go is high
Nbpd pbias pbias vdd vdd pmos_lvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one source unit, gate of every source
rbiasn goen ngate {28k*rscale} $ sink unit near 10 uA, only while go is high
Nbng ngate ngate vss vss nmos_lvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one sink unit, gate of every sink

* source and sink kill
* pbias and ngate are held at their rails except in the one direction that is running. The stop
* thus turns off the vz and vctl mirrors through one gate, and they stay in ratio as they fall.
Nkps pbias sl vdd vdd pmos_lvt l=21n nfin=6 asej=1.287e-15 adej=1.287e-15 psej=4.35e-07 pdej=4.35e-07 $ stops the sources once vz is seen above the tap
Nkpb pbias shb vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ holds the sources off until vz is seen below the tap
Nkns ngate sl vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ holds the sinks off until vz is seen above the tap
Nknb ngate shb vss vss nmos_lvt l=21n nfin=6 asej=1.287e-15 adej=1.287e-15 psej=4.35e-07 pdej=4.35e-07 $ stops the sinks once vz is seen below the tap

* comparator first stage, vz against the tap
* The tap drives the diode side, whose drain hardly moves. On the output side, the decision
* swing would kick the tap through the tree's resistance and delay the decision by a different
* amount for each code. zs takes that kick through 14 Ohm instead.
Nctl ctail nbias vss vss nmos_lvt l=42n nfin=4 nf=8 asej=4.29e-15 adej=3.432e-15 psej=1.372e-06 pdej=1.056e-06 $ four units, wide so that it needs little headroom at the lowest tap
Ncpz d2 zs ctail vss nmos_slvt l=42n nfin=4 nf=8 asej=4.29e-15 adej=3.432e-15 psej=1.372e-06 pdej=1.056e-06 $ area 64 for 1.9 mV sigma a device, slvt for inputs down to 0.2 V
Ncpt d1 tap ctail vss nmos_slvt l=42n nfin=4 nf=8 asej=4.29e-15 adej=3.432e-15 psej=1.372e-06 pdej=1.056e-06 $ as above
Ncld d1 d1 vdd vdd pmos_lvt l=42n nfin=4 nf=4 asej=2.574e-15 adej=1.716e-15 psej=8.44e-07 pdej=5.28e-07 $ area 32, long for matching
Ncl2 d2 d1 vdd vdd pmos_lvt l=42n nfin=4 nf=4 asej=2.574e-15 adej=1.716e-15 psej=8.44e-07 pdej=5.28e-07 $ as above

* comparator second stage, o2 high while vz is above the tap
Nc2p o2 d2 vdd vdd pmos_lvt l=42n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ half the load, light on d2
Nc2n o2 nbias vss vss nmos_lvt l=42n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ one unit, what Nc2p carries at balance
Ncop below o2 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ minimum, one gate load
Ncon below o2 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ minimum, one gate load

* direction nodes
* sh falls once vz has been seen below the tap and sl once it has been seen above it. Both are
* precharged while go is low and can only fall while go is high, so a late flip of the comparator
* cannot restart a source. Once both have fallen, done holds them low. The evaluate devices are rvt
* so that a node still high does not leak low during the longest precharge at ss.
Nshp sh goen vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ precharge, outpulls the keeper when go falls
Nshe sh below foot vss nmos_rvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ evaluate, low leakage
Nslp sl goen vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ precharge, outpulls the keeper when go falls
Nsle sl o2 foot vss nmos_rvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ evaluate, low leakage
Nfoot foot goen vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ shared footer
Nshk sh done vss vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ weak keeper
Nslk sl done vss vss nmos_rvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ weak keeper
Nsbp shb sh vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives two kill devices
Nsbn shb sh vss vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives two kill devices

* done, both directions seen
Ndp1 dx sh vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ static NOR
Ndp2 done sl dx vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ static NOR, drives the logic input and its wire
Ndn1 done sh vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ static NOR
Ndn2 done sl vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ static NOR
Ndxt dx gob vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds dx while go is low, when both PMOS of the NOR are off

* vz source and sink
* Each output sits behind a T: the killed mirror, a clamp to the far rail while go is low, and the
* switch, whose gate is then at that same rail with vz beyond its source, so it is reverse biased.
* The switches stay on from go to go, and only the mirror gates start and stop the current.
Nzp az pbias vdd vdd pmos_lvt l=42n nfin=4 nf=16 asej=7.722e-15 adej=6.864e-15 psej=2.428e-06 pdej=2.112e-06 $ sixteen units, C1 : C2 against Ncp
Nzpw zs gob az vdd pmos_lvt l=21n nfin=4 nf=8 asej=4.29e-15 adej=3.432e-15 psej=1.372e-06 pdej=1.056e-06 $ wide, so the switch takes little of the mirror's headroom
Nzpc az gob vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, only holds az against leakage
Nzn bz ngate vss vss nmos_lvt l=42n nfin=4 nf=16 asej=7.722e-15 adej=6.864e-15 psej=2.428e-06 pdej=2.112e-06 $ sixteen units, C1 : C2 against Ncn
Nznw zs goen bz vss nmos_lvt l=21n nfin=4 nf=8 asej=4.29e-15 adej=3.432e-15 psej=1.372e-06 pdej=1.056e-06 $ wide, so the switch takes little of the mirror's headroom
Nznc bz goen vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, only holds bz against leakage

* lead
* The current stops about 0.3 ns after zs crosses the tap at tt, and vz runs on by the ramp times
* that delay. rlead moves zs ahead of vz by the current times rlead, which is the ramp times
* rlead C1, so it cancels the run-on for any current.
rlead zs vz {14*rscale} $ rlead C1 = 0.28 ns, the stop delay at tt

* vctl source and sink
Ncp ac pbias vdd vdd pmos_lvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one unit
Ncpw vctl gob ac vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ a sixteenth of Nzpw
Ncpc ac gob vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, only holds ac against leakage
Ncn bc ngate vss vss nmos_lvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one unit
Ncnw vctl goen bc vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ a sixteenth of Nznw
Ncnc bc goen vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, only holds bc against leakage

* wire load
cws01 s01 vss {cwire}
cws23 s23 vss {cwire}
cws45 s45 vss {cwire}
cws67 s67 vss {cwire}
cws89 s89 vss {cwire}
cws03 s03 vss {cwire}
cws47 s47 vss {cwire}
cws8b s8b vss {cwire}
cws07 s07 vss {cwire}
cws8f s8f vss {cwire}
cwtap tap vss {cwire}
cwgob gob vss {cwire}
cwgoen goen vss {cwire}
cwnb nbias vss {cwire}
cwpb pbias vss {cwire}
cwng ngate vss {cwire}
cwct ctail vss {cwire}
cwd1 d1 vss {cwire}
cwd2 d2 vss {cwire}
cwo2 o2 vss {cwire}
cwbl below vss {cwire}
cwfoot foot vss {cwire}
cwsh sh vss {cwire}
cwsl sl vss {cwire}
cwshb shb vss {cwire}
cwdx dx vss {cwire}
cwdone done vss {cwire}
cwaz az vss {cwire}
cwbz bz vss {cwire}
cwzs zs vss {cwire}
cwac ac vss {cwire}
cwbc bc vss {cwire}
.ends pre
