* cp: current-steering charge pump with replica bias and dummy-branch buffer
* ib carries the unit current Iu from cpbias into the diode Nbias (ib sits one NMOS Vgs above vss).
.subckt cp up upb dn dnb code0 code1 code2 code3 code4 vctl ib vdd vss

* bias
Nbias ib ib vss vss nmos_lvt l=84n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one unit: every source below is a multiple of it, long for matching
Nbfeed vbp ib vss vss nmos_lvt l=84n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ 4 units, so vbp recovers from a bank's gate charge in about 0.5 ns
Nbpdio vbp vbp vdd vdd pmos_lvt l=84n nfin=48 asej=1.03e-14 adej=1.03e-14 psej=3.48e-06 pdej=3.48e-06 $ 4 units, sets vbp
Nbafeed vbpa ib vss vss nmos_lvt l=84n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one unit
Nbadio vbpa vbpa vdd vdd pmos_lvt l=84n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ one unit, sets vbpa for the amplifier away from the banks' gates

* code decode
Ncb0p cb0 code0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb0n cb0 code0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb1p cb1 code1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb1n cb1 code1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb2p cb2 code2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb2n cb2 code2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb3p cb3 code3 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb3n cb3 code3 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb4p cb4 code4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Ncb4n cb4 code4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum

* bank gate selects, PMOS side
Ngp0n vbp code0 gp0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp0p vbp cb0 gp0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp0u gp0 code0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum
Ngp1n vbp code1 gp1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp1p vbp cb1 gp1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp1u gp1 code1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum
Ngp2n vbp code2 gp2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp2p vbp cb2 gp2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp2u gp2 code2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum
Ngp3n vbp code3 gp3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp3p vbp cb3 gp3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngp3u gp3 code3 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum

* bank gate selects, NMOS side
Ngn0n vbn code0 gn0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn0p vbn cb0 gn0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn0d gn0 cb0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum
Ngn1n vbn code1 gn1 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn1p vbn cb1 gn1 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn1d gn1 cb1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum
Ngn2n vbn code2 gn2 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn2p vbn cb2 gn2 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn2d gn2 cb2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum
Ngn3n vbn code3 gn3 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn3p vbn cb3 gn3 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ carries no DC current, minimum
Ngn3d gn3 cb3 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an unused bank off, minimum

* source banks, binary weighted
* Each device on vbp or vbn has its bank's density: 12 fins a unit at 84 nm on the PMOS side, for
* headroom at the top of the range, and 8 fins a unit at 168 nm on the NMOS side, for matching.
Nps0 px gp0 vdd vdd pmos_lvt l=84n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ 1 unit
Nps1 px gp1 vdd vdd pmos_lvt l=84n nfin=24 asej=5.148e-15 adej=5.148e-15 psej=1.74e-06 pdej=1.74e-06 $ 2 units
Nps2 px gp2 vdd vdd pmos_lvt l=84n nfin=48 asej=1.03e-14 adej=1.03e-14 psej=3.48e-06 pdej=3.48e-06 $ 4 units
Nps3 px gp3 vdd vdd pmos_lvt l=84n nfin=96 asej=2.059e-14 adej=2.059e-14 psej=6.96e-06 pdej=6.96e-06 $ 8 units
Nps4 px4 vbp vdd vdd pmos_lvt l=84n nfin=192 asej=4.118e-14 adej=4.118e-14 psej=1.392e-05 pdej=1.392e-05 $ 16 units for the acquisition boost, always biased
Nns0 nx gn0 vss vss nmos_lvt l=168n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ 1 unit
Nns1 nx gn1 vss vss nmos_lvt l=168n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ 2 units
Nns2 nx gn2 vss vss nmos_lvt l=168n nfin=32 asej=6.864e-15 adej=6.864e-15 psej=2.32e-06 pdej=2.32e-06 $ 4 units
Nns3 nx gn3 vss vss nmos_lvt l=168n nfin=64 asej=1.373e-14 adej=1.373e-14 psej=4.64e-06 pdej=4.64e-06 $ 8 units
Nns4 nx4 vbn vss vss nmos_lvt l=168n nfin=128 asej=2.746e-14 adej=2.746e-14 psej=9.28e-06 pdej=9.28e-06 $ 16 units for the acquisition boost, always biased

* steering switches
Nsuo vctl upb px vdd pmos_lvt l=21n nfin=6 asej=1.287e-15 adej=1.287e-15 psej=4.35e-07 pdej=4.35e-07 $ small drop at 45 uA, little charge injection
Nsud vdm up px vdd pmos_lvt l=21n nfin=6 asej=1.287e-15 adej=1.287e-15 psej=4.35e-07 pdej=4.35e-07 $ matches its output switch
Nsdo vctl dn nx vss nmos_lvt l=21n nfin=6 asej=1.287e-15 adej=1.287e-15 psej=4.35e-07 pdej=4.35e-07 $ small drop at 45 uA, little charge injection
Nsdd vdm dnb nx vss nmos_lvt l=21n nfin=6 asej=1.287e-15 adej=1.287e-15 psej=4.35e-07 pdej=4.35e-07 $ matches its output switch

* boost bank switches
* The 16-unit banks keep their gates on vbp and vbn and steer through their own switches, so the
* shared switches never carry more than 15 units. Switching the boost banks' gates on and off would
* pull the bias lines by over 100 mV at every boost edge. With code4 low the boost switches are all off
* and each bank runs into its own park diode, away from vctl and vdm.
Nsbuo vctl bupb px4 vdd pmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ 16 units at the shared switches' density at code 8, so code 24 acts as three code 8s
Nsbud vdm bup px4 vdd pmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ matches its output switch
Nsbdo vctl bdn nx4 vss nmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ 16 units at the shared switches' density at code 8
Nsbdd vdm bdnb nx4 vss nmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ matches its output switch
Ntupn upb code4 bupb vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum: the detector's lines see only its drain while code4 is low
Ntupp upb cb4 bupb vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Ntun up code4 bup vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Ntup up cb4 bup vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Ntdn dn code4 bdn vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Ntdp dn cb4 bdn vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Ntdbn dnb code4 bdnb vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Ntdbp dnb cb4 bdnb vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pass gate, minimum
Nhupb bupb code4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds the output switch off, minimum
Nhup bup code4 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds the dummy switch off, minimum
Nhdn bdn cb4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds the output switch off, minimum
Nhdnb bdnb cb4 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds the dummy switch off, minimum
Npkp px4 code4 pk4 vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ PMOS, to pass px4's high resting level
Npkd pk4 pk4 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ park diode, px4 rests near 0.52 V
Npkn nx4 cb4 nk4 vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ NMOS, to pass nx4's low resting level
Npke nk4 nk4 vdd vdd pmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ park diode, nx4 rests near 0.21 V

* replica leg
Nrps rpx vbp vdd vdd pmos_lvt l=84n nfin=192 asej=4.118e-14 adej=4.118e-14 psej=1.392e-05 pdej=1.392e-05 $ 16 units, a copy of the bank; its mismatch against the banks sets the up/down match
Nrpw rep vss rpx vdd pmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ the output switch at code 12's density
Nrnw rep vdd rnx vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ the output switch at code 12's density
Nrns rnx vbn vss vss nmos_lvt l=168n nfin=128 asej=2.746e-14 adej=2.746e-14 psej=9.28e-06 pdej=9.28e-06 $ 16 units
Crep rep vss {0.1p*cscale} $ scaled with the leg, so the replica loop keeps its speed

* replica amplifier: moves vbn until the replica node sits at vctl
Nrat rat ib vss vss nmos_lvt l=84n nfin=32 asej=6.864e-15 adej=6.864e-15 psej=2.32e-06 pdej=2.32e-06 $ tail of 8 units
Nraa fold vctl rat vss nmos_slvt l=42n nfin=192 asej=4.118e-14 adej=4.118e-14 psej=1.392e-05 pdej=1.392e-05 $ wide for a low gate drive, so the tail keeps its headroom at 0.2 V
Nrab vdd rep rat vss nmos_slvt l=42n nfin=192 asej=4.118e-14 adej=4.118e-14 psej=1.392e-05 pdej=1.392e-05 $ matches its pair
Nraf fold vbpa vdd vdd pmos_lvt l=84n nfin=32 asej=6.864e-15 adej=6.864e-15 psej=2.32e-06 pdej=2.32e-06 $ 8 units against the pair's 4, so 4 units refill vbn after a bank's gate charge
Nrac vbn vss fold vdd pmos_rvt l=84n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ high threshold keeps fold well above the pair's tail
Nrad vbn vbn vss vss nmos_lvt l=168n nfin=32 asej=6.864e-15 adej=6.864e-15 psej=2.32e-06 pdej=2.32e-06 $ 4 units, sets vbn

* dummy-branch buffer
Nbut but ib vss vss nmos_lvt l=84n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ tail of 4 units, so the banks' idle mismatch moves vdm little
Nbua bua vctl but vss nmos_slvt l=84n nfin=64 asej=1.373e-14 adej=1.373e-14 psej=4.64e-06 pdej=4.64e-06 $ wide for a low gate drive at 0.2 V, long for a small offset
Nbub vdm vdm but vss nmos_slvt l=84n nfin=64 asej=1.373e-14 adej=1.373e-14 psej=4.64e-06 pdej=4.64e-06 $ matches its pair
Nbuc bua bua vdd vdd pmos_slvt l=84n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ large, its offset moves vdm and so the charge shared at each switching
Nbud vdm bua vdd vdd pmos_slvt l=84n nfin=16 asej=3.432e-15 adej=3.432e-15 psej=1.16e-06 pdej=1.16e-06 $ matches its pair
Cdm vdm vss {0.5p*cscale}

* wire load
cw1 vbp vss {cwire}
cw2 vbn vss {cwire}
cw3 cb0 vss {cwire}
cw4 cb1 vss {cwire}
cw5 cb2 vss {cwire}
cw6 cb3 vss {cwire}
cw7 gp0 vss {cwire}
cw8 gp1 vss {cwire}
cw9 gp2 vss {cwire}
cw10 gp3 vss {cwire}
cw11 gn0 vss {cwire}
cw12 gn1 vss {cwire}
cw13 gn2 vss {cwire}
cw14 gn3 vss {cwire}
cw15 px vss {cwire}
cw16 nx vss {cwire}
cw17 vdm vss {cwire}
cw18 rpx vss {cwire}
cw19 rnx vss {cwire}
cw20 rep vss {cwire}
cw21 rat vss {cwire}
cw22 fold vss {cwire}
cw23 but vss {cwire}
cw24 bua vss {cwire}
cw25 cb4 vss {cwire}
cw28 px4 vss {cwire}
cw29 nx4 vss {cwire}
cw30 bupb vss {cwire}
cw31 bup vss {cwire}
cw32 bdn vss {cwire}
cw33 bdnb vss {cwire}
cw34 pk4 vss {cwire}
cw35 nk4 vss {cwire}
cw36 vbpa vss {cwire}
.ends
