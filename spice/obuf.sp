* obuf: four-phase gated output buffers
.subckt obuf p0 p2 p4 p6 gate rstb ck0 ck90 ck180 ck270 vdd vss

* shared clear
* The clear acts at once, so a clear that lands while a phase is high cuts that pulse short. In
* normal operation the gate is closed before rstb falls.
Nrstn rst rstb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ clears six latches and ties their nor stacks
Nrstp rst rstb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* restore
Ncbn0 cb0 p0 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ light load on the ring node
Ncbp0 cb0 p0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncn0 c0 cb0 vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ drives six latch clocks and the output gate
Ncp0 c0 cb0 vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ as above
Ncbn90 cb90 p2 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ light load on the ring node
Ncbp90 cb90 p2 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncn90 c90 cb90 vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ drives two latch clocks and the output gate
Ncp90 c90 cb90 vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ as above
Ncbn180 cb180 p4 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ light load on the ring node
Ncbp180 cb180 p4 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncn180 c180 cb180 vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ drives two latch clocks and the output gate
Ncp180 c180 cb180 vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ as above
Ncbn270 cb270 p6 vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ light load on the ring node
Ncbp270 cb270 p6 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Ncn270 c270 cb270 vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ drives two latch clocks and the output gate
Ncp270 c270 cb270 vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ as above

* synchroniser on the rising edge of ck0
* The master gets half a period to settle before the slave closes, and the slave's output then
* holds still while the first enable latch is open.
Nips0 ips0 gate vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Niss0 ms0 c0 ips0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrss0 ms0 cb0 ins0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nins0 ins0 gate vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nops0 oas0 ms0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nors0 s0 rst oas0 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nlos0 oas0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ ties the nor's inner node low in reset
Nons0 s0 ms0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Nocs0 s0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the stage
Nfps0 fps0 s0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nfss0 ms0 cb0 fps0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ngss0 ms0 c0 fns0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfns0 fns0 s0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nipt0 ipt0 s0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Nist0 mt0 cb0 ipt0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrst0 mt0 c0 int0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nint0 int0 s0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nopt0 oat0 mt0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nort0 t0 rst oat0 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nlot0 oat0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nont0 t0 mt0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Noct0 t0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the stage
Nfpt0 fpt0 t0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nfst0 mt0 c0 fpt0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ngst0 mt0 cb0 fnt0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfnt0 fnt0 t0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* enable chain, each latch open while its phase is low
Nipe0 ipe0 t0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Nise0 me0 c0 ipe0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrse0 me0 cb0 ine0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nine0 ine0 t0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nope0 oae0 me0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nore0 e0 rst oae0 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nloe0 oae0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
None0 e0 me0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Noce0 e0 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the stage
Nfpe0 fpe0 e0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nfse0 me0 cb0 fpe0 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ngse0 me0 c0 fne0 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfne0 fne0 e0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nipe90 ipe90 e0 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Nise90 me90 c90 ipe90 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrse90 me90 cb90 ine90 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nine90 ine90 e0 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nope90 oae90 me90 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nore90 e90 rst oae90 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nloe90 oae90 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
None90 e90 me90 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Noce90 e90 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the stage
Nfpe90 fpe90 e90 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nfse90 me90 cb90 fpe90 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ngse90 me90 c90 fne90 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfne90 fne90 e90 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nipe180 ipe180 e90 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Nise180 me180 c180 ipe180 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrse180 me180 cb180 ine180 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nine180 ine180 e90 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nope180 oae180 me180 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nore180 e180 rst oae180 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nloe180 oae180 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
None180 e180 me180 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Noce180 e180 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the stage
Nfpe180 fpe180 e180 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nfse180 me180 cb180 fpe180 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ngse180 me180 c180 fne180 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfne180 fne180 e180 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nipe270 ipe270 e180 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum, drives one latch node
Nise270 me270 c270 ipe270 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nrse270 me270 cb270 ine270 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nine270 ine270 e180 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nope270 oae270 me270 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ nor pull-up, two in series
Nore270 e270 rst oae270 vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nloe270 oae270 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
None270 e270 me270 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ minimum
Noce270 e270 rst vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the stage
Nfpe270 fpe270 e270 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ feedback, off while open
Nfse270 me270 cb270 fpe270 vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Ngse270 me270 c270 fne270 vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nfne270 fne270 e270 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* gates and drivers
Ngp0 g0 c0 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ nand sized to drive the output stage
Ngq0 g0 e0 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above
Ngn0 g0 c0 gn0 vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ two in series, so the output rises as fast as it falls
Ngm0 gn0 e0 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ndn0 ck0 g0 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ 20 fF load at 3.75 GHz
Ndp0 ck0 g0 vdd vdd pmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ngp90 g90 c90 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ nand sized to drive the output stage
Ngq90 g90 e90 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above
Ngn90 g90 c90 gn90 vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ two in series, so the output rises as fast as it falls
Ngm90 gn90 e90 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ndn90 ck90 g90 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ 20 fF load at 3.75 GHz
Ndp90 ck90 g90 vdd vdd pmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ngp180 g180 c180 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ nand sized to drive the output stage
Ngq180 g180 e180 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above
Ngn180 g180 c180 gn180 vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ two in series, so the output rises as fast as it falls
Ngm180 gn180 e180 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ndn180 ck180 g180 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ 20 fF load at 3.75 GHz
Ndp180 ck180 g180 vdd vdd pmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ngp270 g270 c270 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ nand sized to drive the output stage
Ngq270 g270 e270 vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above
Ngn270 g270 c270 gn270 vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ two in series, so the output rises as fast as it falls
Ngm270 gn270 e270 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above
Ndn270 ck270 g270 vss vss nmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ 20 fF load at 3.75 GHz
Ndp270 ck270 g270 vdd vdd pmos_lvt l=21n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ as above

* wire load
Cwrst rst vss {cwire}
Cwcb0 cb0 vss {cwire}
Cwcb90 cb90 vss {cwire}
Cwcb180 cb180 vss {cwire}
Cwcb270 cb270 vss {cwire}
Cwc0 c0 vss {cwire}
Cwc90 c90 vss {cwire}
Cwc180 c180 vss {cwire}
Cwc270 c270 vss {cwire}
Cwips0 ips0 vss {cwire}
Cwins0 ins0 vss {cwire}
Cwms0 ms0 vss {cwire}
Cwoas0 oas0 vss {cwire}
Cwfps0 fps0 vss {cwire}
Cwfns0 fns0 vss {cwire}
Cws0 s0 vss {cwire}
Cwipt0 ipt0 vss {cwire}
Cwint0 int0 vss {cwire}
Cwmt0 mt0 vss {cwire}
Cwoat0 oat0 vss {cwire}
Cwfpt0 fpt0 vss {cwire}
Cwfnt0 fnt0 vss {cwire}
Cwt0 t0 vss {cwire}
Cwipe0 ipe0 vss {cwire}
Cwine0 ine0 vss {cwire}
Cwme0 me0 vss {cwire}
Cwoae0 oae0 vss {cwire}
Cwfpe0 fpe0 vss {cwire}
Cwfne0 fne0 vss {cwire}
Cwe0 e0 vss {cwire}
Cwipe90 ipe90 vss {cwire}
Cwine90 ine90 vss {cwire}
Cwme90 me90 vss {cwire}
Cwoae90 oae90 vss {cwire}
Cwfpe90 fpe90 vss {cwire}
Cwfne90 fne90 vss {cwire}
Cwe90 e90 vss {cwire}
Cwipe180 ipe180 vss {cwire}
Cwine180 ine180 vss {cwire}
Cwme180 me180 vss {cwire}
Cwoae180 oae180 vss {cwire}
Cwfpe180 fpe180 vss {cwire}
Cwfne180 fne180 vss {cwire}
Cwe180 e180 vss {cwire}
Cwipe270 ipe270 vss {cwire}
Cwine270 ine270 vss {cwire}
Cwme270 me270 vss {cwire}
Cwoae270 oae270 vss {cwire}
Cwfpe270 fpe270 vss {cwire}
Cwfne270 fne270 vss {cwire}
Cwe270 e270 vss {cwire}
Cwg0 g0 vss {cwire}
Cwgn0 gn0 vss {cwire}
Cwg90 g90 vss {cwire}
Cwgn90 gn90 vss {cwire}
Cwg180 g180 vss {cwire}
Cwgn180 gn180 vss {cwire}
Cwg270 g270 vss {cwire}
Cwgn270 gn270 vss {cwire}
.ends obuf
