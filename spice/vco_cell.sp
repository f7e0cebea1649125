* vco_cell: dual-loop pseudo-differential delay cell with its share of the band bank
.subckt vco_cell inp inn skp skn outp outn band0 band1 band2 vb vdd vss

* supply headers
Nheadmain rail vb vdd vdd pmos_lvt l=21n nfin=24 $ wide, so the main rail drops only about 45 mV
Nheadskip skiprail vb vdd vdd pmos_lvt l=42n nfin=16 $ starved source that tunes the cell, long for flicker

* main inverters
Nmainpn outn inp rail vdd pmos_lvt l=21n nfin=4 $ matched to the n side for a 50 % duty cycle
Nmainnn outn inp vss vss nmos_lvt l=21n nfin=4 $ sets the fall time
Nmainpp outp inn rail vdd pmos_lvt l=21n nfin=4 $ as the outn side
Nmainnp outp inn vss vss nmos_lvt l=21n nfin=4 $ as the outn side

* skip pull-ups
Nskipn outn skp skiprail vdd pmos_lvt l=21n nfin=8 $ stronger than its header, so the header sets its current
Nskipp outp skn skiprail vdd pmos_lvt l=21n nfin=8 $ as the outn side

* cross-coupled pair
Nlatchpn outn outp rail vdd pmos_lvt l=21n nfin=2 $ half the main inverter, locks the pair in antiphase
Nlatchnn outn outp vss vss nmos_lvt l=21n nfin=2 $ half the main inverter
Nlatchpp outp outn rail vdd pmos_lvt l=21n nfin=2 $ as the outn side
Nlatchnp outp outn vss vss nmos_lvt l=21n nfin=2 $ as the outn side

* fixed load, gate capacitance over the whole swing
Nloadnp vss outp vss vss nmos_lvt l=168n nfin=10 $ sets the fastest band, does not move with cscale
Nloadpp vdd outp vdd vdd pmos_lvt l=168n nfin=10 $ as above, holds the load while outp is low
Nloadnn vss outn vss vss nmos_lvt l=168n nfin=10 $ as outp
Nloadpn vdd outn vdd vdd pmos_lvt l=168n nfin=10 $ as outp

* band bank, a capacitor is in while its bit is low
Cband0p outp bank0p {2.07f*cscale} $ smallest step of the bank
Nband0p bank0p band0 vdd vdd pmos_lvt l=21n nfin=2 $ on-resistance times its capacitor well under a stage delay
Cband0n outn bank0n {2.07f*cscale} $ smallest step of the bank
Nband0n bank0n band0 vdd vdd pmos_lvt l=21n nfin=2 $ on-resistance times its capacitor well under a stage delay
Cband1p outp bank1p {4.7f*cscale} $ about twice bit 0, trimmed for even band steps
Nband1p bank1p band1 vdd vdd pmos_lvt l=21n nfin=4 $ on-resistance times its capacitor well under a stage delay
Cband1n outn bank1n {4.7f*cscale} $ about twice bit 0, trimmed for even band steps
Nband1n bank1n band1 vdd vdd pmos_lvt l=21n nfin=4 $ on-resistance times its capacitor well under a stage delay
Cband2p outp bank2p {10.68f*cscale} $ about twice bit 1, trimmed for even band steps
Nband2p bank2p band2 vdd vdd pmos_lvt l=21n nfin=8 $ on-resistance times its capacitor well under a stage delay
Cband2n outn bank2n {10.68f*cscale} $ about twice bit 1, trimmed for even band steps
Nband2n bank2n band2 vdd vdd pmos_lvt l=21n nfin=8 $ on-resistance times its capacitor well under a stage delay

* band plates while their switch is off
* An off switch leaves its plate held by leakage alone, on which Newton's method diverges at -40 C.
* At 1 MOhm the plate's capacitor couples less than 0.1 % of itself onto the output at 1 GHz.
Rkeep0p bank0p vdd {1meg*rscale}
Rkeep0n bank0n vdd {1meg*rscale}
Rkeep1p bank1p vdd {1meg*rscale}
Rkeep1n bank1n vdd {1meg*rscale}
Rkeep2p bank2p vdd {1meg*rscale}
Rkeep2n bank2n vdd {1meg*rscale}

* wire load
Cwrail rail vss {cwire}
Cwskiprail skiprail vss {cwire}
Cwbank0p bank0p vss {cwire}
Cwbank0n bank0n vss {cwire}
Cwbank1p bank1p vss {cwire}
Cwbank1n bank1n vss {cwire}
Cwbank2p bank2p vss {cwire}
Cwbank2n bank2n vss {cwire}
.ends vco_cell
