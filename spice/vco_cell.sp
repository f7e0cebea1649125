* vco_cell: dual-loop pseudo-differential delay cell with its share of the band bank
.subckt vco_cell inp inn skp skn outp outn bank0 bank1 bank2 vb vdd vss

* supply headers
Nheadmain rail vb vdd vdd pmos_lvt l=42n nfin=240 $ twice the minimum length for flicker; its drop on the rail sets the band width with the skip header
Nheadskip skiprail vb vdd vdd pmos_lvt l=42n nfin=96 $ starved source that tunes the cell, long for flicker

* main inverters
Nmainpn outn inp rail vdd pmos_lvt l=21n nfin=24 $ matched to the n side for a 50 % duty cycle
Nmainnn outn inp vss vss nmos_lvt l=21n nfin=24 $ sets the fall time
Nmainpp outp inn rail vdd pmos_lvt l=21n nfin=24 $ as the outn side
Nmainnp outp inn vss vss nmos_lvt l=21n nfin=24 $ as the outn side

* skip pull-ups
Nskipn outn skp skiprail vdd pmos_lvt l=21n nfin=48 $ stronger than its header, so the header sets its current
Nskipp outp skn skiprail vdd pmos_lvt l=21n nfin=48 $ as the outn side

* cross-coupled pair
Nlatchpn outn outp rail vdd pmos_lvt l=21n nfin=12 $ half the main inverter, locks the pair in antiphase
Nlatchnn outn outp vss vss nmos_lvt l=21n nfin=12 $ half the main inverter
Nlatchpp outp outn rail vdd pmos_lvt l=21n nfin=12 $ as the outn side
Nlatchnp outp outn vss vss nmos_lvt l=21n nfin=12 $ as the outn side

* fixed load, gate capacitance over the whole swing
Nloadnp vss outp vss vss nmos_lvt l=168n nfin=59 $ sets the fastest band
Nloadpp vdd outp vdd vdd pmos_lvt l=168n nfin=59 $ as above, holds the load while outp is low
Nloadnn vss outn vss vss nmos_lvt l=168n nfin=59 $ as outp
Nloadpn vdd outn vdd vdd pmos_lvt l=168n nfin=59 $ as outp

* band bank, gate capacitance on the bank lines
* A bank line high puts the channel at vdd, and the device loads the lower part of the swing, where
* the skip pull-ups act. A bank line low leaves only the overlap. Being the fixed load's own device,
* the bank keeps about its ratio to the fixed load over the corners. Each device's body sits on its
* bank line, in its own well, so that an off device has no bias at all: with the body on vdd the
* operating point at ff failed for bands 1, 2 and 4 at a 1 TOhm shunt.
Nbank0p bank0 outp bank0 bank0 pmos_lvt l=168n nfin=35 $ smallest step of the bank
Nbank0n bank0 outn bank0 bank0 pmos_lvt l=168n nfin=35 $ as outp
Nbank1p bank1 outp bank1 bank1 pmos_lvt l=168n nfin=77 $ about twice bit 0, trimmed for even band steps
Nbank1n bank1 outn bank1 bank1 pmos_lvt l=168n nfin=77 $ as outp
Nbank2p bank2 outp bank2 bank2 pmos_lvt l=168n nfin=163 $ about twice bit 1, trimmed for even band steps
Nbank2n bank2 outn bank2 bank2 pmos_lvt l=168n nfin=163 $ as outp

* wire load
Cwrail rail vss {cwire}
Cwskiprail skiprail vss {cwire}
.ends vco_cell
