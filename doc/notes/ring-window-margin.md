# Converter window margin at ss

## What failed

At ss the ring testbench gives a window margin of only 2.0 % for N = 10 (2.50 GHz), against the
5 % that every target needs inside some band's [f(V1), f(V5)]. N = 13 (3.25 GHz) has 4.1 %. The
rows ring_low, ring_high and band_overlap are met at ss (0.72 GHz, 4.63 GHz and 17.0 %), and the
window margin is 6.5 % at tt and 11.3 % at ff.

## Cause

The bank is binary-weighted, so the step from band 5 to band 6 (bit 1 out, bit 0 in) and the step
from band 3 to band 4 (bit 2 out, bits 0 and 1 in) are the largest. The bank capacitors scale with
cscale while the fixed load is gate capacitance and does not, so at ss both steps grow to 1.35x.
f(V5) / f(V1) is only about 1.37 in a band, which leaves no room for 5 % on both sides of a target
between bands 5 and 6.

## Fix

The bank is now gate capacitance of the fixed load's own device, and its weights were trimmed for
even steps (ring-bank-gate-capacitance.md). The steps no longer grow at ss, and the window margin
is 12.58 %, 9.77 % and 9.63 % at tt, ss and ff (ring bench on cd899a1, schematic).
