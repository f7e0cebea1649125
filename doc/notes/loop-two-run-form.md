# Loop: the transistor deck is too slow to settle in one run

## What failed

The first loop deck with every block on transistors held about 1000 devices (pfd 284, obuf 282,
pre 146, div 118, ring 105, cp 62 and the rest). At a 2 ps maximum step it ran at about 16 s of CPU a
simulated nanosecond at tt, so the 300 ns that the loop needs to settle from a 0.6 ns phase error
would take over an hour a corner.

## Cause

Each BSIM-CMG instance costs about 30 us of CPU a time step in these decks, over twice the figure
measured on a bare inverter ring, and the plan's budget of 350 devices was exceeded threefold by the
detector and the output buffers.

## Fix

The loop bench uses the specification's two-run form. The settling run holds pfd, cp, cpbias, lf,
ladder, pre and wdog on transistors, with the ring, divider and output buffers behavioural and fitted
to transistor runs of ring, divider and buffers at the same corner. The lock run then holds every
block on transistors for ten reference cycles, started in lock with the feedback 30 ps late, and
shows the divide count, the sign of the correction and the supply power. Slimming pfd and obuf
toward the plan's device budget is open.

The settling run later changed form (loop-settle-step.md): the oscillator and divider became one
fitted block that emits only `fb`, and the output buffers, which only the ring drives, left the
settling run. The behavioural cells that had closed the loop by stages were removed from the tree.
