# Pump: dummy-branch offset turned into phase error

## What failed

With mismatch, the static phase error at tt moved by about 7 ps for seed 1, far more than the 4.5 %
up/down mismatch of that seed explains (about 2 ps).

## Cause

While idle, each bank's drain sits at the dummy node vdm, which the buffer holds only to within its
offset of vctl. At every turn-on the drain node jumps from vdm to vctl and its capacitance (tens of
femtofarads) is charged from vctl. Both banks err in the same direction, so the error per cycle is
the sum of their drain capacitances times the offset. The buffer's 2-fin mirror load set most of the
offset, about 11 mV sigma. The banks' own mismatch against the replica set the up/down mismatch.

## Fix

The buffer's pair and load are now long and wide, and the banks, replica leg and bias devices are
twice as long with twice the fins (four times the area). Seeds 1 and 2 at tt now give -5.2 and
-4.4 ps at 0.35 V. The remaining nominal offset of the buffer (up to 9 mV at ss) comes from the
unequal drain voltages of its mirror and is still part of the static phase error.
