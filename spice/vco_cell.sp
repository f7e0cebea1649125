* vco_cell: dual-loop pseudo-differential delay cell with its share of the band bank
.subckt vco_cell inp inn skp skn outp outn bank0 bank1 bank2 vb vdd vss

* supply headers
Nheadmain rail vb vdd vdd pmos_lvt l=42n nfin=240 asej=5.148e-14 adej=5.148e-14 psej=1.74e-05 pdej=1.74e-05 $ twice the minimum length for flicker; its drop on the rail sets the band width with the skip header
Nheadskip skiprail vb vdd vdd pmos_lvt l=42n nfin=96 asej=2.059e-14 adej=2.059e-14 psej=6.96e-06 pdej=6.96e-06 $ starved source that tunes the cell, long for flicker

* main inverters
Nmainpn outn inp rail vdd pmos_lvt l=21n nfin=24 asej=5.148e-15 adej=5.148e-15 psej=1.74e-06 pdej=1.74e-06 $ matched to the n side for a 50 % duty cycle
Nmainnn outn inp vss vss nmos_lvt l=21n nfin=24 asej=5.148e-15 adej=5.148e-15 psej=1.74e-06 pdej=1.74e-06 $ sets the fall time
Nmainpp outp inn rail vdd pmos_lvt l=21n nfin=24 asej=5.148e-15 adej=5.148e-15 psej=1.74e-06 pdej=1.74e-06 $ as the outn side
Nmainnp outp inn vss vss nmos_lvt l=21n nfin=24 asej=5.148e-15 adej=5.148e-15 psej=1.74e-06 pdej=1.74e-06 $ as the outn side

* skip pull-ups
Nskipn outn skp skiprail vdd pmos_lvt l=21n nfin=48 asej=1.03e-14 adej=1.03e-14 psej=3.48e-06 pdej=3.48e-06 $ stronger than its header, so the header sets its current
Nskipp outp skn skiprail vdd pmos_lvt l=21n nfin=48 asej=1.03e-14 adej=1.03e-14 psej=3.48e-06 pdej=3.48e-06 $ as the outn side

* cross-coupled pair
Nlatchpn outn outp rail vdd pmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ half the main inverter, locks the pair in antiphase
Nlatchnn outn outp vss vss nmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ half the main inverter
Nlatchpp outp outn rail vdd pmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ as the outn side
Nlatchnp outp outn vss vss nmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ as the outn side

* fixed load, gate capacitance over the whole swing
Nloadnp vss outp vss vss nmos_lvt l=168n nfin=46 asej=9.867e-15 adej=9.867e-15 psej=3.335e-06 pdej=3.335e-06 $ sets the fastest band
Nloadpp vdd outp vdd vdd pmos_lvt l=168n nfin=46 asej=9.867e-15 adej=9.867e-15 psej=3.335e-06 pdej=3.335e-06 $ as above, holds the load while outp is low
Nloadnn vss outn vss vss nmos_lvt l=168n nfin=46 asej=9.867e-15 adej=9.867e-15 psej=3.335e-06 pdej=3.335e-06 $ as outp
Nloadpn vdd outn vdd vdd pmos_lvt l=168n nfin=46 asej=9.867e-15 adej=9.867e-15 psej=3.335e-06 pdej=3.335e-06 $ as outp

* band bank, gate capacitance on the bank lines
* A bank line high puts the channel at vdd, and the device loads the lower part of the swing, where
* the skip pull-ups act. A bank line low leaves only the overlap. Being the fixed load's own device,
* the bank keeps about its ratio to the fixed load over the corners. Each device's body sits on its
* bank line, in its own well, so that an off device has no bias at all: with the body on vdd the
* operating point at ff failed for bands 1, 2 and 4 at a 1 TOhm shunt.
Nbank0p bank0 outp bank0 bank0 pmos_lvt l=168n nfin=35 asej=7.508e-15 adej=7.508e-15 psej=2.538e-06 pdej=2.538e-06 $ smallest step of the bank
Nbank0n bank0 outn bank0 bank0 pmos_lvt l=168n nfin=35 asej=7.508e-15 adej=7.508e-15 psej=2.538e-06 pdej=2.538e-06 $ as outp
Nbank1p bank1 outp bank1 bank1 pmos_lvt l=168n nfin=77 asej=1.652e-14 adej=1.652e-14 psej=5.583e-06 pdej=5.583e-06 $ about twice bit 0, trimmed for even band steps
Nbank1n bank1 outn bank1 bank1 pmos_lvt l=168n nfin=77 asej=1.652e-14 adej=1.652e-14 psej=5.583e-06 pdej=5.583e-06 $ as outp
Nbank2p bank2 outp bank2 bank2 pmos_lvt l=168n nfin=163 asej=3.496e-14 adej=3.496e-14 psej=1.182e-05 pdej=1.182e-05 $ about twice bit 1, trimmed for even band steps
Nbank2n bank2 outn bank2 bank2 pmos_lvt l=168n nfin=163 asej=3.496e-14 adej=3.496e-14 psej=1.182e-05 pdej=1.182e-05 $ as outp

* wire load
Cwrail rail vss {cwire}
Cwskiprail skiprail vss {cwire}
.ends vco_cell
