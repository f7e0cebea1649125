# Ring frequency drift after a start

## What failed

In the ring testbench a staircase of vctl levels with 0.25 ns of settling gave band 7 about 2 %
faster at vctl 0.20 V than a single level measured 3 ns after the start. The other bands moved less,
down to nothing at band 0.

## Cause

A band capacitor whose bit is high sits behind an off switch, so its plate floats. After a start the
plate is pushed around by the phase through the capacitor and settles through the switch junction
over about 1.5 ns. Until then the off capacitor loads the phase slightly less. Band 7 has all three
plates floating, band 0 none. The bias node vb settles within 0.2 ns and is not the cause.

## Fix

The testbench holds the first level for 1.1 ns longer before it measures. With that, the staircase
agrees with a run that settles 4 ns first within 0.3 % at band 7. The loop sees the same drift in the first
nanoseconds after a precharge. It is small next to the preset error budget, and the loop removes it.

The plates are gone since the bank became gate capacitance on driven bank lines
(ring-bank-gate-capacitance.md).
