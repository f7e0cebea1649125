* fcmp: clocked comparator, three preamplifier stages with offset storage
.subckt fcmp inp inn ck q vdd vss

* clock, evaluate while ck is high
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the latch tail, four resets and the q clear
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* input offset storage
* While a decision is held, each input pair device is tied as a diode and its gate stores its own
* threshold on the input capacitor, so the offset cancels at whatever level the inputs fall to.
cia inp ga {20f*cscale} $ large against the gate and switch, so little of the fall is lost
cib inn gb {20f*cscale} $ as above
Nga ga dec pa vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ small, matched charge on both sides
Ngb gb dec pb vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* first stage, constant current so that its gain holds as the gates fall
Npa pa ga tail vss nmos_lvt l=42n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ long for gain that holds with the drain voltage
Npb pb gb tail vss nmos_lvt l=42n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ as above
Nsink tail bias vss vss nmos_lvt l=210n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ stays saturated with the gates 250 mV down
Nbias bias bias vss vss nmos_lvt l=210n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ mirror of the tail
rbias vdd bias {60k*rscale} $ about 5 uA, from vdd so that it holds while the reference is lost
rla vdd pa {45k*rscale} $ gain near 3, outputs near 0.58 V, so that the tail stays saturated at ff's 250 mV fall
rlb vdd pb {45k*rscale} $ as above

* second stage, its offset stored at its gates as in the first
* Coupled from the first stage, so that the offset left at the first stage's outputs is not carried into
* the second stage's levels.
cpa pa ga2 {10f*cscale} $ passes only the change since the auto-zero
cpb pb gb2 {10f*cscale} $ as above
Nha ga2 dec sa vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ small, matched charge on both sides
Nhb gb2 dec sb vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nsa sa ga2 tail2 vss nmos_lvt l=21n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ wide for gain at 7 uA a side
Nsb sb gb2 tail2 vss nmos_lvt l=21n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ as above
rtail2 tail2 vss {13.5k*rscale} $ about 15 uA, and a resistor is enough, since its gates return to their own level
rsa vdd sa {32k*rscale} $ gain near 4, outputs near 0.46 V
rsb vdd sb {32k*rscale} $ as above

* third stage, stored at its gates like the second
cqa sa ga3 {10f*cscale} $ passes only the change since the auto-zero
cqb sb gb3 {10f*cscale} $ as above
Nka ga3 dec ua vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ small, matched charge on both sides
Nkb gb3 dec ub vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nwa ua ga3 tail3 vss nmos_lvt l=21n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ wide for gain at 7 uA a side
Nwb ub gb3 tail3 vss nmos_lvt l=21n nfin=4 nf=2 asej=1.716e-15 adej=8.58e-16 psej=5.8e-07 pdej=2.64e-07 $ as above
rtail3 tail3 vss {13.5k*rscale} $ about 15 uA
rua vdd ua {32k*rscale} $ gain near 4, outputs near 0.46 V
rub vdd ub {32k*rscale} $ as above

* output offset storage onto the latch inputs, held at the bias level while a decision is held
* The third stage's outputs cross over, so that c still rises with inp.
* The bias level rather than vss puts the latch's input pair near its threshold, where its gain
* outweighs the offset of the cross-coupled pair.
coa ub c {20f*cscale} $ eight times the latch input, little loss
cob ua d {20f*cscale} $ as above
Nzc c az bias vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ small, matched charge on both sides
Nzd d az bias vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* latch, p inputs near the bias level
Ntail t ckb vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ fast regeneration at ss
Nic di1 c t vdd pmos_lvt l=42n nfin=4 nf=4 asej=2.574e-15 adej=1.716e-15 psej=8.44e-07 pdej=5.28e-07 $ large for a 2.7 mV threshold sigma, which reaches the input divided by about 35
Nid di2 d t vdd pmos_lvt l=42n nfin=4 nf=4 asej=2.574e-15 adej=1.716e-15 psej=8.44e-07 pdej=5.28e-07 $ as above
Nxp1 o1 o2 di1 vdd pmos_lvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ cross-coupled pair, large since its offset reaches the input
Nxp2 o2 o1 di2 vdd pmos_lvt l=42n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ as above
Nxn1 o1 o2 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ cross-coupled pair
Nxn2 o2 o1 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nro1 o1 ckb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ precharge to vss
Nro2 o2 ckb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrd1 di1 ckb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrd2 di2 ckb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* auto-zero while a decision is held
Nvn1 dec o1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor of the latch outputs
Nvn2 dec o2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nvp1 decm o1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nvp2 dec o2 decm vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nazn az dec vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ drives two switch gates
Nazp az dec vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
* output latch
* o2 high means inp above inn. q is cleared when the next conversion precharges the latch, and then
* set or left low by its decision.
Nqn1 qa o1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ nor latch
Nqn2 qa qab vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqcn qa ckb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears q to low while the latch is precharged
Nqp1 qam o1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqp2 qa qab qam vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqbn1 qab o2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqbn2 qab qa vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqbp1 qabm o2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqbp2 qab qa qabm vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nqon q qab vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the logic input
Nqop q qab vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* wire load
cwckb ckb vss {cwire}
cwga ga vss {cwire}
cwgb gb vss {cwire}
cwpa pa vss {cwire}
cwpb pb vss {cwire}
cwtail tail vss {cwire}
cwbias bias vss {cwire}
cwga2 ga2 vss {cwire}
cwgb2 gb2 vss {cwire}
cwsa sa vss {cwire}
cwsb sb vss {cwire}
cwtail2 tail2 vss {cwire}
cwga3 ga3 vss {cwire}
cwgb3 gb3 vss {cwire}
cwua ua vss {cwire}
cwub ub vss {cwire}
cwtail3 tail3 vss {cwire}
cwc c vss {cwire}
cwd d vss {cwire}
cwt t vss {cwire}
cwdi1 di1 vss {cwire}
cwdi2 di2 vss {cwire}
cwo1 o1 vss {cwire}
cwo2 o2 vss {cwire}
cwdec dec vss {cwire}
cwdecm decm vss {cwire}
cwaz az vss {cwire}
cwqa qa vss {cwire}
cwqab qab vss {cwire}
cwqam qam vss {cwire}
cwqabm qabm vss {cwire}
.ends fcmp
