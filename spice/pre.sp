* pre: filter precharge to a ladder tap
.subckt pre v1 v2 v3 v4 v5 m12 m23 m34 m45 mid sel0 sel1 sel2 sel3 go vctl vz done vdd vss

* select inverters
Nsi0p s0b sel0 vdd vdd pmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi0n s0b sel0 vss vss nmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi1p s1b sel1 vdd vdd pmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi1n s1b sel1 vss vss nmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi2p s2b sel2 vdd vdd pmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi2n s2b sel2 vss vss nmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi3p s3b sel3 vdd vdd pmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates
Nsi3n s3b sel3 vss vss nmos_lvt l=21n nfin=2 $ minimum, drives the tree's gates

* tap tree, sel0 level: codes 0/1, 2/3, 4/5, 6/7, 8/9
Nt01a t01 s0b v1 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt01b t01 sel0 v1 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt01c t01 sel0 v2 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt01d t01 s0b v2 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt23a t23 s0b v3 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt23b t23 sel0 v3 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt23c t23 sel0 v4 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt23d t23 s0b v4 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt45a t45 s0b v5 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt45b t45 sel0 v5 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt45c t45 sel0 m12 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt45d t45 s0b m12 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt67a t67 s0b m23 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt67b t67 sel0 m23 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt67c t67 sel0 m34 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt67d t67 s0b m34 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt89a t89 s0b m45 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt89b t89 sel0 m45 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt89c t89 sel0 mid vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt89d t89 s0b mid vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate

* sel1 level
Nt03a t03 s1b t01 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt03b t03 sel1 t01 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt03c t03 sel1 t23 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt03d t03 s1b t23 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt47a t47 s1b t45 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt47b t47 sel1 t45 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt47c t47 sel1 t67 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt47d t47 s1b t67 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate

* sel2 level; codes 8 to 15 skip it and repeat m45 and mid
Nt07a t07 s2b t03 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt07b t07 sel2 t03 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt07c t07 sel2 t47 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Nt07d t07 s2b t47 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate

* sel3 level
Ntapa tap s3b t07 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Ntapb tap sel3 t07 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Ntapc tap sel3 t89 vss nmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate
Ntapd tap s3b t89 vdd pmos_lvt l=21n nfin=2 $ minimum, charges only the comparator gate

* go buffer
Ngi1p gob go vdd vdd pmos_lvt l=21n nfin=2 $ minimum, one gate load
Ngi1n gob go vss vss nmos_lvt l=21n nfin=2 $ minimum, one gate load
Ngi2p goen gob vdd vdd pmos_lvt l=21n nfin=2 $ minimum, drives the delay and a few gates
Ngi2n goen gob vss vss nmos_lvt l=21n nfin=2 $ minimum, drives the delay and a few gates

* start delay
* The comparator and mirrors need about 1 ns after go, so run follows go's rise by 2 to 3 ns
* and its fall at once.
rdly goen dly {20k*rscale} $ with cdly, about 2 ns
cdly dly vss {100f*cscale} $ as above
Ndi1p dlyb dly vdd vdd pmos_lvt l=21n nfin=2 $ minimum, slow RC input
Ndi1n dlyb dly vss vss nmos_lvt l=21n nfin=2 $ minimum, slow RC input
Ndi2p dgo dlyb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, one gate load
Ndi2n dgo dlyb vss vss nmos_lvt l=21n nfin=2 $ minimum, one gate load
Nrnap runb goen vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND
Nrnbp runb dgo vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND
Nrnan runb goen rnx vss nmos_lvt l=21n nfin=2 $ minimum, static NAND
Nrnbn rnx dgo vss vss nmos_lvt l=21n nfin=2 $ minimum, static NAND
Nrip run runb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, a dozen small gates
Nrin run runb vss vss nmos_lvt l=21n nfin=2 $ minimum, a dozen small gates

* bias
Nben ptop gob vdd vdd pmos_lvt l=21n nfin=4 $ enable, small drop at one unit
rbias ptop nbias {28k*rscale} $ one unit near 10 uA at tt
Nbdi nbias nbias vss vss nmos_lvt l=42n nfin=4 $ one unit, long for matching and output resistance
Nboff nbias gob vss vss nmos_lvt l=21n nfin=2 $ minimum, holds nbias low while off
Nbpn pbias nbias vss vss nmos_lvt l=42n nfin=4 $ one unit into the PMOS diode
Nbpd pbias pbias vdd vdd pmos_lvt l=42n nfin=4 $ one PMOS unit, sets pbias
Nbpoff pbias goen vdd vdd pmos_lvt l=21n nfin=2 $ minimum, holds pbias high while off
cnbias nbias vss {50f*cscale} $ holds the mirror gates against switch kicks
cpbias pbias vss {50f*cscale} $ as above

* comparator first stage, vz against the tap
* The inputs are slvt so that they still work with both inputs at 0.2 V.
Nctl ctail nbias vss vss nmos_lvt l=42n nfin=4 nf=2 $ two units of tail
Ncpz d1 vz ctail vss nmos_slvt l=42n nfin=4 nf=8 $ area 64 for 1.9 mV sigma a device, weak inversion
Ncpt d2 tap ctail vss nmos_slvt l=42n nfin=4 nf=8 $ as above
Ncld d1 d1 vdd vdd pmos_lvt l=42n nfin=4 nf=4 $ area 32, long for matching
Ncl2 d2 d1 vdd vdd pmos_lvt l=42n nfin=4 nf=4 $ as above

* lead against the direction of travel
* While running, a quarter more input width on the leading side trips the comparator early
* (n kT/q ln 1.25 in weak inversion), which cancels most of the overshoot from the comparator delay.
Ncez d1 vz ez1 vss nmos_slvt l=42n nfin=4 nf=2 $ a quarter of the input width
Nce1 ez1 run ez2 vss nmos_lvt l=21n nfin=2 $ minimum, in series with the lead device
Nce2 ez2 up ctail vss nmos_lvt l=21n nfin=2 $ minimum, in series with the lead device
Ncet d2 tap et1 vss nmos_slvt l=42n nfin=4 nf=2 $ a quarter of the input width
Nce3 et1 run et2 vss nmos_lvt l=21n nfin=2 $ minimum, in series with the lead device
Nce4 et2 upb ctail vss nmos_lvt l=21n nfin=2 $ minimum, in series with the lead device

* comparator second stage
Nc2p o2 d2 vdd vdd pmos_lvt l=42n nfin=4 nf=4 $ matched to the load, so the stage draws one unit at balance
Nc2n o2 nbias vss vss nmos_lvt l=42n nfin=4 $ one unit, the half tail that the load device carries
Nc2off o2 gob vss vss nmos_lvt l=21n nfin=2 $ minimum, holds o2 low while off

* comparator output, below is high while vz is under the tap
Nco1p o3 o2 vdd vdd pmos_lvt l=21n nfin=2 $ minimum, first logic stage
Nco1n o3 o2 vss vss nmos_lvt l=21n nfin=2 $ minimum, first logic stage
Nco2p below o3 vdd vdd pmos_lvt l=21n nfin=3 $ three fins for its fan-out
Nco2n below o3 vss vss nmos_lvt l=21n nfin=3 $ three fins for its fan-out
Nco3p belowb below vdd vdd pmos_lvt l=21n nfin=2 $ minimum, four gate loads
Nco3n belowb below vss vss nmos_lvt l=21n nfin=2 $ minimum, four gate loads

* direction latch, transparent until run
Ndl1a dl runb below vss nmos_lvt l=21n nfin=2 $ minimum latch pass gate
Ndl1b dl run below vdd pmos_lvt l=21n nfin=2 $ minimum latch pass gate
Ndi3p upb dl vdd vdd pmos_lvt l=21n nfin=2 $ minimum latch inverter
Ndi3n upb dl vss vss nmos_lvt l=21n nfin=2 $ minimum latch inverter
Ndi4p up upb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, drives the latch and five gates
Ndi4n up upb vss vss nmos_lvt l=21n nfin=2 $ minimum, drives the latch and five gates
Ndl2a dl run up vss nmos_lvt l=21n nfin=2 $ minimum latch pass gate
Ndl2b dl runb up vdd pmos_lvt l=21n nfin=2 $ minimum latch pass gate

* crossing, a pass-gate XOR of the direction and the comparator
Nxa crossed up belowb vss nmos_lvt l=21n nfin=2 $ minimum pass gate, one NAND input
Nxb crossed upb belowb vdd pmos_lvt l=21n nfin=2 $ minimum pass gate, one NAND input
Nxc crossed upb below vss nmos_lvt l=21n nfin=2 $ minimum pass gate, one NAND input
Nxd crossed up below vdd pmos_lvt l=21n nfin=2 $ minimum pass gate, one NAND input

* done latch, set on the crossing, cleared while run is low
Nsp setb run vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND
Nsq setb crossed vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND
Nsn setb run sm vss nmos_lvt l=21n nfin=2 $ minimum, static NAND
Nso sm crossed vss vss nmos_lvt l=21n nfin=2 $ minimum, static NAND
Nqp q setb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqq q qb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqn q setb qm vss nmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqo qm qb vss vss nmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqbp qb q vdd vdd pmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqbq qb run vdd vdd pmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqbn qb q qbm vss nmos_lvt l=21n nfin=2 $ minimum, latch NAND
Nqbo qbm run vss vss nmos_lvt l=21n nfin=2 $ minimum, latch NAND

* done output
Ndo1p doneb q vdd vdd pmos_lvt l=21n nfin=2 $ minimum, one gate load
Ndo1n doneb q vss vss nmos_lvt l=21n nfin=2 $ minimum, one gate load
Ndo2p done doneb vdd vdd pmos_lvt l=21n nfin=4 $ drives the logic input and its wire
Ndo2n done doneb vss vss nmos_lvt l=21n nfin=4 $ drives the logic input and its wire

* up drive, NAND of run, up, below and not done
Nup1 gu1 run vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nup2 gu1 up vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nup3 gu1 below vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nup4 gu1 qb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nun1 gu1 run gua vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nun2 gua up gub vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nun3 gub below guc vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nun4 guc qb vss vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Nub1p gu2 gu1 vdd vdd pmos_lvt l=21n nfin=2 $ minimum, fans out to the final driver
Nub1n gu2 gu1 vss vss nmos_lvt l=21n nfin=2 $ minimum, fans out to the final driver
Nub2p upoff gu2 vdd vdd pmos_lvt l=21n nfin=6 $ drives the 34 fins of the up switches
Nub2n upoff gu2 vss vss nmos_lvt l=21n nfin=6 $ drives the 34 fins of the up switches

* down drive, AND of run, not up, not below and not done
Ndp1 gd1 run vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndp2 gd1 upb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndp3 gd1 belowb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndp4 gd1 qb vdd vdd pmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndn1 gd1 run gda vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndn2 gda upb gdb vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndn3 gdb belowb gdc vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndn4 gdc qb vss vss nmos_lvt l=21n nfin=2 $ minimum, static NAND4
Ndb2p dnon gd1 vdd vdd pmos_lvt l=21n nfin=6 $ drives the 34 fins of the down switches
Ndb2n dnon gd1 vss vss nmos_lvt l=21n nfin=6 $ drives the 34 fins of the down switches

* source for vz
* With go low, az is held at vss, so the series device has vz above its source and vdd on its gate
* and leaks pA. The clamp only acts with go low: clamping at the stop instead drags az across vz
* while the switch still carries 16 units, and the models stall on that edge.
Nzus az pbias vdd vdd pmos_lvt l=42n nfin=4 nf=16 $ sixteen units, C1 : C2 against Ncus
Nzuw vz upoff az vdd pmos_lvt l=21n nfin=4 nf=8 $ wide, so the switch takes little of the mirror's headroom
Nzug az gob vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds az against leakage

* sink for vz, the mirror image of the source
Nzds bz nbias vss vss nmos_lvt l=42n nfin=4 nf=16 $ sixteen units, C1 : C2 against Ncds
Nzdw vz dnon bz vss nmos_lvt l=21n nfin=4 nf=8 $ wide, so the switch takes little of the mirror's headroom
Nzdg bz goen vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds bz against leakage

* source and sink for vctl
Ncus ac pbias vdd vdd pmos_lvt l=42n nfin=4 $ one unit
Ncuw vctl upoff ac vdd pmos_lvt l=21n nfin=2 $ a sixteenth of Nzuw
Ncug ac gob vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds ac against leakage
Ncds bc nbias vss vss nmos_lvt l=42n nfin=4 $ one unit
Ncdw vctl dnon bc vss nmos_lvt l=21n nfin=2 $ a sixteenth of Nzdw
Ncdg bc goen vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds bc against leakage

* wire load
cw01 t01 vss {cwire}
cw23 t23 vss {cwire}
cw45 t45 vss {cwire}
cw67 t67 vss {cwire}
cw89 t89 vss {cwire}
cw03 t03 vss {cwire}
cw47 t47 vss {cwire}
cw07 t07 vss {cwire}
cwtap tap vss {cwire}
cws0 s0b vss {cwire}
cws1 s1b vss {cwire}
cws2 s2b vss {cwire}
cws3 s3b vss {cwire}
cwgob gob vss {cwire}
cwgoen goen vss {cwire}
cwdly dly vss {cwire}
cwdlyb dlyb vss {cwire}
cwdgo dgo vss {cwire}
cwrunb runb vss {cwire}
cwrnx rnx vss {cwire}
cwrun run vss {cwire}
cwptop ptop vss {cwire}
cwnb nbias vss {cwire}
cwpb pbias vss {cwire}
cwct ctail vss {cwire}
cwez1 ez1 vss {cwire}
cwez2 ez2 vss {cwire}
cwet1 et1 vss {cwire}
cwet2 et2 vss {cwire}
cwd1 d1 vss {cwire}
cwd2 d2 vss {cwire}
cwo2 o2 vss {cwire}
cwo3 o3 vss {cwire}
cwbl below vss {cwire}
cwblb belowb vss {cwire}
cwdl dl vss {cwire}
cwup up vss {cwire}
cwupb upb vss {cwire}
cwcr crossed vss {cwire}
cwsb setb vss {cwire}
cwsm sm vss {cwire}
cwq q vss {cwire}
cwqm qm vss {cwire}
cwqb qb vss {cwire}
cwqbm qbm vss {cwire}
cwdb doneb vss {cwire}
cwdone done vss {cwire}
cwgu1 gu1 vss {cwire}
cwgua gua vss {cwire}
cwgub gub vss {cwire}
cwguc guc vss {cwire}
cwgu2 gu2 vss {cwire}
cwuo upoff vss {cwire}
cwgd1 gd1 vss {cwire}
cwgda gda vss {cwire}
cwgdb gdb vss {cwire}
cwgdc gdc vss {cwire}
cwdo dnon vss {cwire}
cwaz az vss {cwire}
cwbz bz vss {cwire}
cwac ac vss {cwire}
cwbc bc vss {cwire}
.ends pre
