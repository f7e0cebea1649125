# pfdcp: static-phase deck lost its operating point at tt

## What failed

After the pump's boost rework (cp-code-step.md), bench pfdcp stopped at tt on seed 1 at 0.35 V
with `Transient op failed, timestep too small`. ngspice reported singular matrices at the ring's
node p6 and inside pre, and gmin and source stepping both failed. The same deck with the pump of
the earlier netlist converged, and so did every other seed and level.

## Cause

Newton's method did not find the deck's operating point with the KLU solver. Nothing in the pump
floats: the deck converged with the amplifier scaled and without the larger replica, and with the
larger replica and the amplifier unscaled, and failed only with both. The same deck, unchanged,
converges with ngspice's default sparse solver.

## Fix

The static-phase decks run on the default sparse solver. On the cells of this tree the deck above
took 10.4 s of CPU with it, against 13.5 s with KLU on a deck that converges. Seeds 1 and 2 at
0.35 V and seed 1 at 0.20 V gave the same static phase error, idle current and vdm offset with both
solvers to within 0.001 ps (earlier pump netlist and this one). The window runs keep KLU.
