# Ring top with junction geometry

With the fin rule on every device (doc/junctions.md), each ring output gains the drain junctions of
120 fins (main inverters, skip pull-up and latch), about 4.3 fF at zero bias. On the ring bench at
ss the top of band 7 fell from 4.61 to 4.10 GHz and the window margin to 2.18 % at ratio 15, under
its 5 % row (runs ring_ss0 and ring_tt0 on the annotated cells; tt gave 5.08 GHz and 12.35 %).

The junctions act as more fixed load, so we took the same capacitance out of the fixed load
(Nload*, 59 to 46 fins at 168 nm) and left the bank alone. The node's total capacitance is then
about what it was, and the bands sit where they did:

| Fixed load (fins) | fmax ss (GHz) | window margin ss (%) | fmax tt (GHz) | window margin tt (%) |
|---|---|---|---|---|
| 59, no junctions (CI of d8ee855) | 4.61 | 9.49 | 5.61 | 12.58 |
| 59 | 4.10 | 2.18 | 5.08 | 12.35 |
| 46 | 4.65 | 9.84 | 5.82 | 12.56 |
| 38 | 5.07 | 8.59 | 6.39 | 14.95 |

These are schematic figures from the ring bench, one run each at ss and tt. We kept 46 fins.
