# Random jitter estimate at 3.75 GHz

## What failed

The noise bench at tt (`signoff sim ... noise --corner tt`, schematic ring, pump and PFD) estimates
6.6 ps of random jitter from 100 kHz to 125 MHz at 3.75 GHz, above the specification's 5 ps. The
ring's output nodes give 5.7 ps of it, the bias path at vctl 3.2 ps, the filter resistor 0.9 ps and
the pump 0.65 ps. The free-running ring comes out at about -71 dBc/Hz at a 1 MHz offset.

## Cause

Not settled. The estimate itself is in doubt, because the kick response did not scale with the
charge: an earlier run whose kicks carried 0.125 fC (the ramps were counted wrongly) gave the same
largest shift, 2.56 ps, as the corrected 0.1 fC run, and an rms sensitivity only 4 % higher. The
kicks are either too large for a linear response or too short for the 2 ps time step, and either way
the ring's share may be too high. The header share is an upper bound as well, since each header is
taken to move the ring as a quarter of vb does, and the PFD and divider are not in the estimate.

## Fix

Before the ring is changed for noise, the kick must be checked for linearity: run 0.05 and 0.2 fC
and a 1 ps step, and keep the charge at which the shifts scale with it. The bench now carries
exactly the charge it divides by.
