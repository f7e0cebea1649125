# CPU time of the logic's flow

The flow bench takes pll_ctrl through every ORFS stage and then times it at two corners. On the logic
of b158119 it used 587 s of CPU with two threads, and detailed routing took 384 s of that (the
routing log's own figures). The first two passes of the detailed router cost about two minutes each,
and the passes after them clear the last few dozen violations in a minute or less. Global routing with
its repair takes about 59 s, and every other stage takes 20 s or less.

Because the planted fault on flow_hold reruns the whole flow, we looked for a cheaper flow. Run base is
`signoff sim signoff/pll.toml flow` on b158119, and runs A to D are `python3 bench/flow.py` on copies
of that tree with the setting shown. Runs A and
B ran side by side, and so did C and D, on a machine with a load of 12 to 16 on 8 cores.

| Run | Setting | Threads | CPU (s) | Routing (s) | Hold slack (ps) |
|---|---|---|---|---|---|
| base | as committed | 2 | 586.6 | 383.6 | 14.4 |
| A | as committed | 1 | 546.6 | 373.4 | 14.4 |
| B | PLACE_DENSITY 0.45 (placed at 0.47, the least that fits) | 1 | 496.7 | 325.5 | 10.9 |
| C | CORE_UTILIZATION 30, PLACE_DENSITY 0.40 | 1 | 515.2 | 336.9 | 11.6 |
| D | CORE_UTILIZATION 50 | 1 | 522.3 | 341.7 | 15.0 |

Every run was routed with no violation and met setup. One and two threads gave the same layout and the
same figures. The committed settings then took 641.6 s on one thread (`signoff sim` on a93c0ea), with
the process getting less than half a core, so the spread from load alone is about 15 %. That is as
large as any gain in the table, so we kept the floorplan and placement as they were. The bench now
defaults to one thread. It shows no clear gain in CPU time here, but it leaves the layout unchanged
and leaves the other cores to the other benches of a signoff run.
