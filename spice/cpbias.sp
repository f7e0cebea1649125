* cpbias: pump unit current, half of vdd across a resistor of the filter's kind
* ib sources Iu = vdd / (2 Rb) into the pump's NMOS diode; en low leaves ib at vss and no current.
.subckt cpbias en ib vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Nenn enb en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ static logic, minimum
Nhead dtop enb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drop under 1 mV at 1.4 uA

* reference divider
Rd1 dtop vref {250k*rscale}
Rd2 vref vtail {35k*rscale}
Rd3 vtail vss {215k*rscale}

* amplifier: holds the resistor's top at vref
Namt amt vtail vss vss nmos_lvt l=42n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ tail near 1.5 uA at 0.3 V of gate drive
Nama ama sense amt vss nmos_slvt l=84n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ large pair for a small offset
Namb gate vref amt vss nmos_slvt l=84n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ matches its pair
Namc ama ama vdd vdd pmos_lvt l=84n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ mirror load, long for a small offset
Namd gate ama vdd vdd pmos_lvt l=84n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ mirror load
Cc gate vdd {0.5p*cscale}

* current source and output mirror
Npass sense gate vdd vdd pmos_lvt l=84n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ large for matching with Nout
Rb sense vss {117k*rscale}
Nout ib gate vdd vdd pmos_lvt l=84n nfin=8 asej=1.716e-15 adej=1.716e-15 psej=5.8e-07 pdej=5.8e-07 $ matches Npass

* off state
Noff gate en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ turns the sources off, minimum
Nibz ib enb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ parks ib at vss, minimum

* wire load
cw1 enb vss {cwire}
cw2 dtop vss {cwire}
cw3 vref vss {cwire}
cw4 vtail vss {cwire}
cw5 amt vss {cwire}
cw6 ama vss {cwire}
cw7 gate vss {cwire}
cw8 sense vss {cwire}
.ends
