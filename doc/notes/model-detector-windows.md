# model: W and 2W read from the flags

## What failed

bench model read W and 2W from one run at two skews, as each window tap's delay from the earlier
input edge less the reset's delay from the later one, both taken where the node crosses vdd/2. It
gave 63/114, 89/162 and 46/83 ps at tt, ss and ff, while bench pfdcp's sweep of the flags
themselves found 51/102, 69/144 and 33/72 ps. The real-number detector, and with it the lock count
of every lock time, therefore allowed edge errors 12 to 20 ps larger than the circuit does.

## Cause

The sampler of each flag is a pair of PMOS devices in series, one gated by the reset (rs0) and one
by the tap. The flag is cleared only if both conduct long enough to pull its node past the keeper,
so the reset must start 7.5 to 17.5 ps before the tap turns. A reading of
the two crossings at vdd/2 leaves that time out.

## Fix

The crossing run stays, as an estimate, and a second run of the same deck puts fb late and early
by the estimate less 5, 10, 15, 20 and 25 ps, one reference cycle each at 250 MHz, and reads win
and win2 after ref's falling edge, as the logic does. Each threshold is the midpoint between the
largest skew that leaves its flag clear and the smallest that raises it, and the smaller of fb late
and fb early is taken. A sweep whose flags do not turn exactly once inside the five skews stops the
bench. The runs `signoff sim signoff/pll.toml model` at each corner (schematic) gave, in ps:

| Corner | W late | W early | 2W late | 2W early | W, 2W from the crossings | bench pfdcp |
|---|---|---|---|---|---|---|
| tt | 52.0 | 46.0 | 103.1 | 102.1 | 63.5, 114.6 | 51, 102 |
| ss | 73.8 | 72.5 | 146.4 | 145.0 | 90.0, 162.5 | 69, 144 |
| ff | 34.7 | 33.9 | 76.8 | 71.0 | 46.4, 83.5 | 33, 72 |

W and 2W are the smaller of late and early: 46.0 and 102.1 ps at tt, 72.5 and 145.0 ps at ss, and
33.9 and 71.0 ps at ff. The last column is bench pfdcp's smallest W and 2W over seeds 1 and 2 from
doc/notes/pfd-lean-redesign.md. That bench drives its inputs through 1 kOhm, reads the flags at
500 MHz in 6 ps steps and draws mismatch, while this one drives them through two kit inverters
without mismatch. With 1 kOhm sources the same flag sweep
gave W 50.1 ps with fb early at tt, so the drivers' own edges move W by about 4 ps on that side.

## Time step

A sweep of 13 skews a side in 3 ps steps ran three ways at tt. With the drivers and trap at 2 ps
the thresholds were 50.9 and 46.8 ps for W and 101.8 and 100.8 ps for 2W. With the drivers at a
10 ps step and `chgtol=1e-17 klu rshunt=1e10` they were 51.0, 47.1, 102.1 and 101.2 ps, within
0.4 ps, at a third of the CPU time (102 s against 268 s for 52 cycles). With trap at 5 or 10 ps and
the plain options, ngspice stopped on a time step too small at the drivers' inner node. The 10 GOhm
shunt that the faster options need leaks up to 70 pA from a held node, and it moved no flag here.
