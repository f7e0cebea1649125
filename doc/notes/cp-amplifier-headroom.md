# Pump: replica amplifier out of headroom at the ends of the control range

## What failed

In the first cut the up and dn currents matched within 1 % from 0.25 to 0.45 V but were 25 % apart
at 0.20 V (tt) and 37 % apart at ff, and 5.7 % apart at 0.50 V at ss.

## Cause

At 0.20 V the replica amplifier's NMOS pair needed more gate drive than the input left, so its tail
went into triode and the loop lost its gain. At 0.50 V the folding node sat too close to the pair's
tail, so the pair's input device left saturation.

## Fix

The pair is low-threshold and very wide (48 fins), so it runs deep in weak inversion with a gate
drive near 0.1 V, and the folding cascode is a long high-threshold device that holds the folding
node near 0.45 V. The dummy buffer got the same treatment. The DC sweep now shows the nominal
mismatch within 1.2 % over 0.20 to 0.50 V at tt and ff and within 3.3 % at ss, where the PMOS
source is left with only 0.15 V at 0.50 V.
