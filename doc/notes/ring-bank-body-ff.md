# Operating point at ff with the gate-capacitance bank

## What failed

The model bench's step check (band 4 at 0.40 V, trap at 1 ps) found no operating point at ff on
b6ab6ae: gmin and source stepping failed, and ngspice named the internal drain nodes of a bank
device and of a fixed load device. It surfaced in `python3 bench/model.py --choose`, which measures
every corner.

## Cause

With the ring stopped, every phase is low. A bank device whose line is low then had its gate, source
and drain at 0 V and its body at vdd, an off device whose internal nodes only leakage holds. At ff
(-40 C) that leakage is a few pA, and Newton's method diverged on it, in no orderly way over bands
and shunts. The same deck with the bank sizes of cd899a1 converged.

## Fix

The body of each bank device now sits on its own bank line, as the fixed load's body sits on its
rail, so an off bank device has no bias at all and an on one is the fixed load's device. The p
devices need one well for each bank line in a layout. Operating points of the failing deck at ff,
with each band's code and three shunts (scratch copies, `op` in place of the transient):

| Band | Body on vdd: 1e11, 1e12, 1e13 Ohm | Body on the bank line: 1e11, 1e12, 1e13 Ohm |
|---|---|---|
| 0 | ok, ok, fails | ok, ok, ok |
| 1 | ok, fails, fails | ok, ok, fails |
| 2 | ok, fails, ok | ok, ok, ok |
| 3 | fails, ok, fails | ok, ok, fails |
| 4 | ok, fails, fails | ok, ok, ok |
| 5 | ok, ok, ok | ok, ok, ok |
| 6 | fails, ok, fails | ok, ok, fails |
| 7 | ok, ok, fails | ok, ok, fails |

The model bench runs at 1e12, where every band now converges. At 1e13 four bands still fail, as
six of eight did on the cells of 86203d3 (operating_points.md).
