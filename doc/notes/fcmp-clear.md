# fcmp: clear of the output latch

## What failed

The output latch (a nor latch on o1 and o2) holds q while the comparator is precharged, and
had no clear, so any deck that starts with ck low began with a bistable latch.

## Fix

fcmp has no enable, and a new port would change fdc. One minimum n device (Nqcn), gated by ckb,
pulls qa low while ck is low, which clears q to low. ck (the converter's cmp) is low only from the
release of the integrators to the decision, so q is cleared as the next conversion starts, is set or
left low by the decision and holds until the next conversion, which is what the logic reads.
fcmp goes from 33 to 34 devices.

## Not covered

While the converter is off, ck is high and the comparator regenerates on its inputs, which are then
both reset to the same level, so o1 and o2 start at a decision that only mismatch makes. A clear
there needs a signal that tells the reset from the decision, such as ftime's rst on a new port of
fcmp and fdc. The conversion bench was not run after this change.
