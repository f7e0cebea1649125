# Ring swing with a starved core

## What failed

The first cell starved the whole delay cell through one p header driven by vb. To get the band width
of about 1.35x over vctl 0.20 to 0.50 V, the header had to drop 0.15 to 0.2 V, so the phases swung
only from 0 to 0.47 to 0.55 V at tt. The duty cycle at vdd/2 was 40 to 42 %, because the starved
rise was slower than the unstarved fall. Neither the TSPC divider nor the output buffer can take
such a phase directly.

## Cause

In a current-starved ring the swing is the starved rail itself, and the tuning comes from moving
that rail. A wide tuning range and a near rail-to-rail swing cannot both come from one header.

## Fix

The cell now has two headers on vb. A wide main header (24 fins) feeds the main inverters and the
cross-coupled pair and drops about 45 mV on average, and the phases still swing from 11 mV to
684 mV at tt. A long-channel header (42 nm) feeds only the skip pull-ups, which take their inputs
from two stages back. vctl tunes the ring by moving the strength of the skip loop, not the swing.
The skip path has no n devices, so it only speeds up the rising edges, which brings the duty cycle
at vdd/2 to about 49 % at every corner. Both headers turn off when vb goes to vdd, so en still stops
the whole cell.
