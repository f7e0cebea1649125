# Replica sweep at ff: the time step collapse

## What failed

At ff the preset bench's replica sweep (five rring replicas on the ladder, trap, 3 ps maximum step,
`.option chgtol=1e-16 klu rshunt=1e12`) stops at 0.586 ns with "timestep too small". ngspice names
node v5, and again m12 in another run, but every ladder node is merely the first node of the deck.

## Cause

The operating point converges, so this is not a held node. Just before the stop ngspice reports a
singular matrix at the internal drain node of a ring cell's load device (Nloadpn), a p device whose
source, drain and bulk are all on vdd. Scratch copies of the deck (ff, bands 0 to 7) gave:

| Change to the copy | Result |
|---|---|
| none | stops at 0.586 ns |
| `rshunt=1e10` | stops at 0.585 ns |
| xring1 alone, or xring5 alone | stops at 8.5 ns and 9.5 ns |
| trap at 2.5 ps | runs to its end |
| gear at 3 ps | runs to its end |

So the load devices' trap integration rings at ff, where the rings' edges are fastest, and a
single ring fails the same way later.

## Fix

None in rring: the failing devices are in vco_cell, whose sizes set every tuning curve. The preset
bench runs trap at 2.5 ps at ff (`FAST_STEP`) and 3 ps at the other corners. The frequencies at
2.5 ps were not compared with a 1 ps trap run at ff.
