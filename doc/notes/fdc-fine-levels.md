# fdc: level switches for the fine conversion

The converter now runs twice for a preset. The coarse conversion puts replicas 1 to 5 on v1 to v5
as before. If its code brackets the target between v_b and v_b+1, the logic holds en low, raises
fine, and converts again with replicas 1 to 4 on the midpoints m12 to m45 (replica 5 stays on v5).
The fine answer of replica b says which half of the bracket holds the target.

Each of replicas 1 to 4 takes its level through two transmission gates, one from v_k (on while fine
is low) and one from the midpoint above it (on while fine is high). One local inverter makes fineb
for all eight gates. The gates are 2-fin lvt devices, which is more than enough. A ring's bias input
is a gate and draws no DC current, so the switches only have to move that node by 25 mV while the
rings are stopped. fdc has 18 devices of its own now, and the converter deck
(fdc with its ladder) grows by the same 18.

## Checked

| Run (schematic, scratch decks outside signoff) | Corner | Result | CPU |
|---|---|---|---|
| Nine replicas on v1 to v5 and m12 to m45, two more behind copies of the switches, bands 4, 5 and 3 | tt | switched replicas within 0.03 % of the direct ones, switched node within 0.12 mV of its ladder node while the ring runs | 231 s |
| One replica switched from v2 to m23 with en low, against direct replicas, band 4, the switch lines taken from fdc.sp | ss | 0.02 mV from m23 0.1 ns after fine moves, frequency within 0.005 % | 63 s |
| As above | ff | 0.007 mV 0.1 ns after fine moves, frequency within 0.001 % | 91 s |

The ff deck stalled ("timestep too small" at 1.2 ns, as the rings start) at the converter's 3 ps
step and ran at 2 ps. This is the ff stall of preset-ff-start.md and has nothing to do with the
switches.

## Two conversions back to back

One deck held fdc with its ladder at tt, ratio 10 (2.50 GHz) and band 4, without mismatch. en rose
at 1.5 ns for the coarse conversion and fell at 25.5 ns, after the reference edge at which the logic
samples q. fine rose at 27.5 ns, in the middle of the low cycle, and en rose again at 29.5 ns, so en
was low for exactly one reference cycle, the least the logic may give. The case was picked from the
nine-replica run above, so that no level lies near enough to the target to make an answer
doubtful. The closest are v3, 1.3 % fast in the coarse conversion, and m23, 3.7 % slow in the fine
one. The band search would stop at band 4 for this ratio too.

| Level | Coarse node | f (GHz) | Off target | q | Fine node | f (GHz) | Off target | q |
|---|---|---|---|---|---|---|---|---|
| 1 | v1 | 2.04448 | -18.22 % | 1 | m12 | 2.15363 | -13.85 % | 1 |
| 2 | v2 | 2.27882 | -8.85 % | 1 | m23 | 2.40762 | -3.70 % | 1 |
| 3 | v3 | 2.53287 | +1.31 % | 0 | m34 | 2.65077 | +6.03 % | 0 |
| 4 | v4 | 2.76099 | +10.44 % | 0 | m45 | 2.86236 | +14.49 % | 0 |
| 5 | v5 | 2.95604 | +18.24 % | 0 | v5 | 2.95574 | +18.23 % | 0 |

Every answer of both conversions agrees with its replica's measured frequency. The coarse code has
two ones, so b = 2 and the target lies between v2 and v3. Replica 2 at m23 reads slow in the fine
conversion, so the target is in the upper half and the tap is 2 (b - 1) + 1 = 3 (t3, the centre of
m23 to v3).

| Figure | Coarse | Fine |
|---|---|---|
| Decision error (implied against measured, levels within 15 %) | -0.129 % | -0.060 % |
| Window error | 0.019 cycles | 0.019 cycles |
| Target integrator swing | 168.1 mV | 167.7 mV |

The replica levels had settled long before the rings restarted. 1 ns after fine rose, each of
lev1 to lev4 was within 0.008 mV of its midpoint, and within 0.009 mV when en rose. The midpoint
nodes themselves were within 0.044 mV of their nominal levels when en rose and within 0.15 mV
throughout the fine conversion. While the rings run, each level follows its ladder node within
0.16 mV.

The run took 1263 s of CPU, the bias settling run of ftime included.

## Not run

No mismatch seeds, no ss or ff conversion, and no case with a level close to the target.
