# logic: ring stopped while the gate was closing

## What failed

In the first cut every retarget from lock stopped the ring on the same edge that closed the gate.
The testbench assertion on the ring enable found obuf gates still open when the ring stopped, which
can leave a runt pulse or a phase stuck high.

## Cause

The ring enable was decoded from the states in which the loop runs (acquire, locked, unlocked and
hold), and the gate-close state was not among them.

## Fix

The ring, the divider and the PFD keep running through the gate-close state. The ring stops only
after 2 reference cycles with the gate low, by which time every phase has applied it.
