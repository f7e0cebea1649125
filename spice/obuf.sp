* obuf: four-phase gated output buffers
.subckt obuf p0 p2 p4 p6 gate rstb ck0 ck90 ck180 ck270 vdd vss

* shared clear
* The clear acts at once, so a clear that lands while a phase is high cuts that pulse short. In
* normal operation the gate is closed before rstb falls.
Nrstn rst rstb vss vss nmos_lvt l=21n nfin=2 $ fans out to twenty latch gates
Nrstp rst rstb vdd vdd pmos_lvt l=21n nfin=2 $ as above

* ck0: restore
Ncbn0 cb0 p0 vss vss nmos_lvt l=21n nfin=2 $ light load on the ring node
Ncbp0 cb0 p0 vdd vdd pmos_lvt l=21n nfin=2 $ as above
Ncn0 c0 cb0 vss vss nmos_lvt l=21n nfin=4 $ drives ten latch clocks and the output gate
Ncp0 c0 cb0 vdd vdd pmos_lvt l=21n nfin=4 $ as above

* ck0: two-flop synchronizer on the rising edge
Nips0 ips0 gate vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Niss0 ms0 c0 ips0 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrss0 ms0 cb0 ins0 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nins0 ins0 gate vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nops0 oas0 ms0 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nors0 s0 rst oas0 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nons0 s0 ms0 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocs0 s0 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfps0 fps0 s0 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfss0 ms0 cb0 fps0 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngss0 ms0 c0 fns0 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfns0 fns0 s0 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipt0 ipt0 s0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nist0 mt0 cb0 ipt0 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrst0 mt0 c0 int0 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nint0 int0 s0 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopt0 oat0 mt0 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nort0 t0 rst oat0 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nont0 t0 mt0 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noct0 t0 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpt0 fpt0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfst0 mt0 c0 fpt0 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngst0 mt0 cb0 fnt0 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnt0 fnt0 t0 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipu0 ipu0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisu0 mu0 c0 ipu0 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsu0 mu0 cb0 inu0 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninu0 inu0 t0 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopu0 oau0 mu0 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Noru0 u0 rst oau0 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonu0 u0 mu0 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocu0 u0 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpu0 fpu0 u0 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsu0 mu0 cb0 fpu0 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsu0 mu0 c0 fnu0 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnu0 fnu0 u0 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipv0 ipv0 u0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisv0 mv0 cb0 ipv0 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsv0 mv0 c0 inv0 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninv0 inv0 u0 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopv0 oav0 mv0 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Norv0 v0 rst oav0 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonv0 v0 mv0 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocv0 v0 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpv0 fpv0 v0 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsv0 mv0 c0 fpv0 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsv0 mv0 cb0 fnv0 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnv0 fnv0 v0 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck0: enable latch, open while the phase is low
Nipe0 ipe0 v0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nise0 me0 c0 ipe0 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrse0 me0 cb0 ine0 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nine0 ine0 v0 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nope0 oae0 me0 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nore0 e0 rst oae0 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
None0 e0 me0 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noce0 e0 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpe0 fpe0 e0 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfse0 me0 cb0 fpe0 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngse0 me0 c0 fne0 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfne0 fne0 e0 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck0: gate and driver
Ngp0 g0 c0 vdd vdd pmos_lvt l=21n nfin=3 $ nand sized to drive the output stage
Ngq0 g0 e0 vdd vdd pmos_lvt l=21n nfin=3 $ as above
Ngn0 g0 c0 gn0 vss nmos_lvt l=21n nfin=8 $ two in series, so the output rises as fast as it falls
Ngm0 gn0 e0 vss vss nmos_lvt l=21n nfin=8 $ as above
Ndn0 ck0 g0 vss vss nmos_lvt l=21n nfin=8 $ 20 fF load at 3.75 GHz
Ndp0 ck0 g0 vdd vdd pmos_lvt l=21n nfin=8 $ as above

* ck90: restore
Ncbn90 cb90 p2 vss vss nmos_lvt l=21n nfin=2 $ light load on the ring node
Ncbp90 cb90 p2 vdd vdd pmos_lvt l=21n nfin=2 $ as above
Ncn90 c90 cb90 vss vss nmos_lvt l=21n nfin=4 $ drives ten latch clocks and the output gate
Ncp90 c90 cb90 vdd vdd pmos_lvt l=21n nfin=4 $ as above

* ck90: two-flop synchronizer on the rising edge
Nips90 ips90 gate vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Niss90 ms90 c90 ips90 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrss90 ms90 cb90 ins90 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nins90 ins90 gate vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nops90 oas90 ms90 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nors90 s90 rst oas90 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nons90 s90 ms90 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocs90 s90 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfps90 fps90 s90 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfss90 ms90 cb90 fps90 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngss90 ms90 c90 fns90 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfns90 fns90 s90 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipt90 ipt90 s90 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nist90 mt90 cb90 ipt90 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrst90 mt90 c90 int90 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nint90 int90 s90 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopt90 oat90 mt90 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nort90 t90 rst oat90 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nont90 t90 mt90 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noct90 t90 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpt90 fpt90 t90 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfst90 mt90 c90 fpt90 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngst90 mt90 cb90 fnt90 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnt90 fnt90 t90 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipu90 ipu90 t90 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisu90 mu90 c90 ipu90 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsu90 mu90 cb90 inu90 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninu90 inu90 t90 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopu90 oau90 mu90 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Noru90 u90 rst oau90 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonu90 u90 mu90 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocu90 u90 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpu90 fpu90 u90 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsu90 mu90 cb90 fpu90 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsu90 mu90 c90 fnu90 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnu90 fnu90 u90 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipv90 ipv90 u90 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisv90 mv90 cb90 ipv90 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsv90 mv90 c90 inv90 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninv90 inv90 u90 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopv90 oav90 mv90 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Norv90 v90 rst oav90 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonv90 v90 mv90 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocv90 v90 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpv90 fpv90 v90 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsv90 mv90 c90 fpv90 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsv90 mv90 cb90 fnv90 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnv90 fnv90 v90 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck90: enable latch, open while the phase is low
Nipe90 ipe90 v90 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nise90 me90 c90 ipe90 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrse90 me90 cb90 ine90 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nine90 ine90 v90 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nope90 oae90 me90 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nore90 e90 rst oae90 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
None90 e90 me90 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noce90 e90 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpe90 fpe90 e90 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfse90 me90 cb90 fpe90 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngse90 me90 c90 fne90 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfne90 fne90 e90 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck90: gate and driver
Ngp90 g90 c90 vdd vdd pmos_lvt l=21n nfin=3 $ nand sized to drive the output stage
Ngq90 g90 e90 vdd vdd pmos_lvt l=21n nfin=3 $ as above
Ngn90 g90 c90 gn90 vss nmos_lvt l=21n nfin=8 $ two in series, so the output rises as fast as it falls
Ngm90 gn90 e90 vss vss nmos_lvt l=21n nfin=8 $ as above
Ndn90 ck90 g90 vss vss nmos_lvt l=21n nfin=8 $ 20 fF load at 3.75 GHz
Ndp90 ck90 g90 vdd vdd pmos_lvt l=21n nfin=8 $ as above

* ck180: restore
Ncbn180 cb180 p4 vss vss nmos_lvt l=21n nfin=2 $ light load on the ring node
Ncbp180 cb180 p4 vdd vdd pmos_lvt l=21n nfin=2 $ as above
Ncn180 c180 cb180 vss vss nmos_lvt l=21n nfin=4 $ drives ten latch clocks and the output gate
Ncp180 c180 cb180 vdd vdd pmos_lvt l=21n nfin=4 $ as above

* ck180: two-flop synchronizer on the rising edge
Nips180 ips180 gate vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Niss180 ms180 c180 ips180 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrss180 ms180 cb180 ins180 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nins180 ins180 gate vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nops180 oas180 ms180 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nors180 s180 rst oas180 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nons180 s180 ms180 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocs180 s180 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfps180 fps180 s180 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfss180 ms180 cb180 fps180 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngss180 ms180 c180 fns180 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfns180 fns180 s180 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipt180 ipt180 s180 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nist180 mt180 cb180 ipt180 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrst180 mt180 c180 int180 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nint180 int180 s180 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopt180 oat180 mt180 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nort180 t180 rst oat180 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nont180 t180 mt180 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noct180 t180 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpt180 fpt180 t180 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfst180 mt180 c180 fpt180 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngst180 mt180 cb180 fnt180 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnt180 fnt180 t180 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipu180 ipu180 t180 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisu180 mu180 c180 ipu180 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsu180 mu180 cb180 inu180 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninu180 inu180 t180 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopu180 oau180 mu180 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Noru180 u180 rst oau180 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonu180 u180 mu180 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocu180 u180 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpu180 fpu180 u180 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsu180 mu180 cb180 fpu180 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsu180 mu180 c180 fnu180 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnu180 fnu180 u180 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipv180 ipv180 u180 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisv180 mv180 cb180 ipv180 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsv180 mv180 c180 inv180 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninv180 inv180 u180 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopv180 oav180 mv180 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Norv180 v180 rst oav180 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonv180 v180 mv180 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocv180 v180 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpv180 fpv180 v180 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsv180 mv180 c180 fpv180 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsv180 mv180 cb180 fnv180 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnv180 fnv180 v180 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck180: enable latch, open while the phase is low
Nipe180 ipe180 v180 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nise180 me180 c180 ipe180 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrse180 me180 cb180 ine180 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nine180 ine180 v180 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nope180 oae180 me180 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nore180 e180 rst oae180 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
None180 e180 me180 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noce180 e180 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpe180 fpe180 e180 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfse180 me180 cb180 fpe180 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngse180 me180 c180 fne180 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfne180 fne180 e180 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck180: gate and driver
Ngp180 g180 c180 vdd vdd pmos_lvt l=21n nfin=3 $ nand sized to drive the output stage
Ngq180 g180 e180 vdd vdd pmos_lvt l=21n nfin=3 $ as above
Ngn180 g180 c180 gn180 vss nmos_lvt l=21n nfin=8 $ two in series, so the output rises as fast as it falls
Ngm180 gn180 e180 vss vss nmos_lvt l=21n nfin=8 $ as above
Ndn180 ck180 g180 vss vss nmos_lvt l=21n nfin=8 $ 20 fF load at 3.75 GHz
Ndp180 ck180 g180 vdd vdd pmos_lvt l=21n nfin=8 $ as above

* ck270: restore
Ncbn270 cb270 p6 vss vss nmos_lvt l=21n nfin=2 $ light load on the ring node
Ncbp270 cb270 p6 vdd vdd pmos_lvt l=21n nfin=2 $ as above
Ncn270 c270 cb270 vss vss nmos_lvt l=21n nfin=4 $ drives ten latch clocks and the output gate
Ncp270 c270 cb270 vdd vdd pmos_lvt l=21n nfin=4 $ as above

* ck270: two-flop synchronizer on the rising edge
Nips270 ips270 gate vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Niss270 ms270 c270 ips270 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrss270 ms270 cb270 ins270 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nins270 ins270 gate vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nops270 oas270 ms270 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nors270 s270 rst oas270 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nons270 s270 ms270 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocs270 s270 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfps270 fps270 s270 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfss270 ms270 cb270 fps270 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngss270 ms270 c270 fns270 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfns270 fns270 s270 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipt270 ipt270 s270 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nist270 mt270 cb270 ipt270 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrst270 mt270 c270 int270 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nint270 int270 s270 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopt270 oat270 mt270 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nort270 t270 rst oat270 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nont270 t270 mt270 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noct270 t270 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpt270 fpt270 t270 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfst270 mt270 c270 fpt270 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngst270 mt270 cb270 fnt270 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnt270 fnt270 t270 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipu270 ipu270 t270 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisu270 mu270 c270 ipu270 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsu270 mu270 cb270 inu270 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninu270 inu270 t270 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopu270 oau270 mu270 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Noru270 u270 rst oau270 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonu270 u270 mu270 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocu270 u270 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpu270 fpu270 u270 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsu270 mu270 cb270 fpu270 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsu270 mu270 c270 fnu270 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnu270 fnu270 u270 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nipv270 ipv270 u270 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nisv270 mv270 cb270 ipv270 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrsv270 mv270 c270 inv270 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Ninv270 inv270 u270 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nopv270 oav270 mv270 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Norv270 v270 rst oav270 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nonv270 v270 mv270 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nocv270 v270 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpv270 fpv270 v270 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfsv270 mv270 c270 fpv270 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngsv270 mv270 cb270 fnv270 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfnv270 fnv270 v270 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck270: enable latch, open while the phase is low
Nipe270 ipe270 v270 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nise270 me270 c270 ipe270 vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nrse270 me270 cb270 ine270 vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nine270 ine270 v270 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch node
Nope270 oae270 me270 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
Nore270 e270 rst oae270 vdd pmos_lvt l=21n nfin=2 $ nor pull-up, two in series
None270 e270 me270 vss vss nmos_lvt l=21n nfin=1 $ minimum
Noce270 e270 rst vss vss nmos_lvt l=21n nfin=1 $ clears the stage
Nfpe270 fpe270 e270 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Nfse270 me270 cb270 fpe270 vdd pmos_lvt l=21n nfin=1 $ feedback, off while open
Ngse270 me270 c270 fne270 vss nmos_lvt l=21n nfin=1 $ feedback, off while open
Nfne270 fne270 e270 vss vss nmos_lvt l=21n nfin=1 $ feedback, off while open

* ck270: gate and driver
Ngp270 g270 c270 vdd vdd pmos_lvt l=21n nfin=3 $ nand sized to drive the output stage
Ngq270 g270 e270 vdd vdd pmos_lvt l=21n nfin=3 $ as above
Ngn270 g270 c270 gn270 vss nmos_lvt l=21n nfin=8 $ two in series, so the output rises as fast as it falls
Ngm270 gn270 e270 vss vss nmos_lvt l=21n nfin=8 $ as above
Ndn270 ck270 g270 vss vss nmos_lvt l=21n nfin=8 $ 20 fF load at 3.75 GHz
Ndp270 ck270 g270 vdd vdd pmos_lvt l=21n nfin=8 $ as above

* wire load
Cwrst rst vss {cwire}
Cwcb0 cb0 vss {cwire}
Cwc0 c0 vss {cwire}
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
Cwipu0 ipu0 vss {cwire}
Cwinu0 inu0 vss {cwire}
Cwmu0 mu0 vss {cwire}
Cwoau0 oau0 vss {cwire}
Cwfpu0 fpu0 vss {cwire}
Cwfnu0 fnu0 vss {cwire}
Cwu0 u0 vss {cwire}
Cwipv0 ipv0 vss {cwire}
Cwinv0 inv0 vss {cwire}
Cwmv0 mv0 vss {cwire}
Cwoav0 oav0 vss {cwire}
Cwfpv0 fpv0 vss {cwire}
Cwfnv0 fnv0 vss {cwire}
Cwv0 v0 vss {cwire}
Cwipe0 ipe0 vss {cwire}
Cwine0 ine0 vss {cwire}
Cwme0 me0 vss {cwire}
Cwoae0 oae0 vss {cwire}
Cwfpe0 fpe0 vss {cwire}
Cwfne0 fne0 vss {cwire}
Cwe0 e0 vss {cwire}
Cwg0 g0 vss {cwire}
Cwgn0 gn0 vss {cwire}
Cwcb90 cb90 vss {cwire}
Cwc90 c90 vss {cwire}
Cwips90 ips90 vss {cwire}
Cwins90 ins90 vss {cwire}
Cwms90 ms90 vss {cwire}
Cwoas90 oas90 vss {cwire}
Cwfps90 fps90 vss {cwire}
Cwfns90 fns90 vss {cwire}
Cws90 s90 vss {cwire}
Cwipt90 ipt90 vss {cwire}
Cwint90 int90 vss {cwire}
Cwmt90 mt90 vss {cwire}
Cwoat90 oat90 vss {cwire}
Cwfpt90 fpt90 vss {cwire}
Cwfnt90 fnt90 vss {cwire}
Cwt90 t90 vss {cwire}
Cwipu90 ipu90 vss {cwire}
Cwinu90 inu90 vss {cwire}
Cwmu90 mu90 vss {cwire}
Cwoau90 oau90 vss {cwire}
Cwfpu90 fpu90 vss {cwire}
Cwfnu90 fnu90 vss {cwire}
Cwu90 u90 vss {cwire}
Cwipv90 ipv90 vss {cwire}
Cwinv90 inv90 vss {cwire}
Cwmv90 mv90 vss {cwire}
Cwoav90 oav90 vss {cwire}
Cwfpv90 fpv90 vss {cwire}
Cwfnv90 fnv90 vss {cwire}
Cwv90 v90 vss {cwire}
Cwipe90 ipe90 vss {cwire}
Cwine90 ine90 vss {cwire}
Cwme90 me90 vss {cwire}
Cwoae90 oae90 vss {cwire}
Cwfpe90 fpe90 vss {cwire}
Cwfne90 fne90 vss {cwire}
Cwe90 e90 vss {cwire}
Cwg90 g90 vss {cwire}
Cwgn90 gn90 vss {cwire}
Cwcb180 cb180 vss {cwire}
Cwc180 c180 vss {cwire}
Cwips180 ips180 vss {cwire}
Cwins180 ins180 vss {cwire}
Cwms180 ms180 vss {cwire}
Cwoas180 oas180 vss {cwire}
Cwfps180 fps180 vss {cwire}
Cwfns180 fns180 vss {cwire}
Cws180 s180 vss {cwire}
Cwipt180 ipt180 vss {cwire}
Cwint180 int180 vss {cwire}
Cwmt180 mt180 vss {cwire}
Cwoat180 oat180 vss {cwire}
Cwfpt180 fpt180 vss {cwire}
Cwfnt180 fnt180 vss {cwire}
Cwt180 t180 vss {cwire}
Cwipu180 ipu180 vss {cwire}
Cwinu180 inu180 vss {cwire}
Cwmu180 mu180 vss {cwire}
Cwoau180 oau180 vss {cwire}
Cwfpu180 fpu180 vss {cwire}
Cwfnu180 fnu180 vss {cwire}
Cwu180 u180 vss {cwire}
Cwipv180 ipv180 vss {cwire}
Cwinv180 inv180 vss {cwire}
Cwmv180 mv180 vss {cwire}
Cwoav180 oav180 vss {cwire}
Cwfpv180 fpv180 vss {cwire}
Cwfnv180 fnv180 vss {cwire}
Cwv180 v180 vss {cwire}
Cwipe180 ipe180 vss {cwire}
Cwine180 ine180 vss {cwire}
Cwme180 me180 vss {cwire}
Cwoae180 oae180 vss {cwire}
Cwfpe180 fpe180 vss {cwire}
Cwfne180 fne180 vss {cwire}
Cwe180 e180 vss {cwire}
Cwg180 g180 vss {cwire}
Cwgn180 gn180 vss {cwire}
Cwcb270 cb270 vss {cwire}
Cwc270 c270 vss {cwire}
Cwips270 ips270 vss {cwire}
Cwins270 ins270 vss {cwire}
Cwms270 ms270 vss {cwire}
Cwoas270 oas270 vss {cwire}
Cwfps270 fps270 vss {cwire}
Cwfns270 fns270 vss {cwire}
Cws270 s270 vss {cwire}
Cwipt270 ipt270 vss {cwire}
Cwint270 int270 vss {cwire}
Cwmt270 mt270 vss {cwire}
Cwoat270 oat270 vss {cwire}
Cwfpt270 fpt270 vss {cwire}
Cwfnt270 fnt270 vss {cwire}
Cwt270 t270 vss {cwire}
Cwipu270 ipu270 vss {cwire}
Cwinu270 inu270 vss {cwire}
Cwmu270 mu270 vss {cwire}
Cwoau270 oau270 vss {cwire}
Cwfpu270 fpu270 vss {cwire}
Cwfnu270 fnu270 vss {cwire}
Cwu270 u270 vss {cwire}
Cwipv270 ipv270 vss {cwire}
Cwinv270 inv270 vss {cwire}
Cwmv270 mv270 vss {cwire}
Cwoav270 oav270 vss {cwire}
Cwfpv270 fpv270 vss {cwire}
Cwfnv270 fnv270 vss {cwire}
Cwv270 v270 vss {cwire}
Cwipe270 ipe270 vss {cwire}
Cwine270 ine270 vss {cwire}
Cwme270 me270 vss {cwire}
Cwoae270 oae270 vss {cwire}
Cwfpe270 fpe270 vss {cwire}
Cwfne270 fne270 vss {cwire}
Cwe270 e270 vss {cwire}
Cwg270 g270 vss {cwire}
Cwgn270 gn270 vss {cwire}
.ends obuf
