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

## Not done yet

A 2 ps step at ff alone only moves the failure to the bias run and makes the sweep at ff cost more,
so it is not taken in. The shunt is the open question of the ff operating point: 1e10 Ohm takes
70 pA from a node at 0.7 V, which moves an unkept 1 fF node by 70 mV a nanosecond, so it can only
be used with the held nodes shown to be kept. Both wait for that work, and the rows at ff stay in
signoff/pending.
