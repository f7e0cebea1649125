# Preset at ff: the replica sweep's step and the bias run's operating point

## What failed

At ff the preset deck stops in its first run, the replica sweep, on a time step too small at
0.8 ns, as the five replica rings start (node `v5` is only the first node of the deck).

## What was found

Scratch runs of that sweep (loop bench, ff, band 4 first):

* At a 2 ps and at a 1 ps maximum step the sweep runs to its end; at 3 ps, the step of every
  corner, it stops. The rings' edges are fastest at ff.
* With the sweep at 2 ps, the next run, the converter's bias settling (`bias.sp`), finds no
  operating point: every node of the timer is `nan` after the first iteration at -40 C. The same
  deck converges with `rshunt=1e10` and not with `1e11`.

## Fix

The bias run's operating point failed on ftime's output-nor stacks, whose inner nodes sit between
two off devices while en is low. Each now has a tie to ground that is on while the timer is
cleared (ftime-ff-stack.md), and the run converges at the bench's 1 TOhm shunt. Its integrator
bias ripples by 1.16 mV at the reference rate at ff, so the run's settling check now compares the
means of its last two periods rather than the ripple.

The step collapse comes from the ring cells' load devices under trap (rring-ff-step.md). The
preset bench runs its replica sweep, main ring and conversion at 2.5 ps at ff and at 3 ps elsewhere.
