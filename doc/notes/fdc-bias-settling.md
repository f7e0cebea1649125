# fdc: integrator bias still settling during a conversion

## What failed

The first conversions on transistors read every replica about 0.6 % fast (up to 0.9 % for the
slowest level), although the target and replica integrators are the same cell. The error grew with
the time at which a replica window opened.

## Cause

The conversion deck started ftime's bias node from the diode's operating point against the mean
resistance of the switched capacitor, 18 mV above the level that the switched capacitor really
sets at tt. The bias filter (50 kOhm, 0.5 pF, behind 1 pF on the diode) settles in about 100 ns, so
ib was still falling through the conversion, and each replica window, which opens 7 replica cycles
after the target window, integrated a smaller current than its target integrator did.

In a chip the bias runs from power-up and has long settled before any conversion.

## Fix

The bench runs ftime alone with en low for 150 ns, takes the settled ib, and starts the conversion
deck from it. The implied replica frequency then agrees with the measured one within 0.14 % at every
level at tt (ratio 11, band 3, no mismatch).
