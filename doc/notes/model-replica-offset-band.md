# model: lock_time at ss with the replicas 5 % fast

## What failed

The first run of the real-number lock sweep at ss gave lock_ns = 730.0 ns, over the 600 ns of the
specification's lock_time row. Every retarget to ratio 14 took 710 to 730 ns with the replicas 5 %
fast, and every other retarget at most 494 ns. With the replicas 5 % slow the worst was 514.0 ns.
At tt the worst was 590.0 ns (9 to 12, replicas 5 % fast). Both runs are `python3 bench/model.py`
with the corner set by hand, model.

## Cause

With the replicas 5 % fast, the band search finds a bracket for 3.5 GHz at the top of band 6, where
V5 reads 3.45 GHz on the main ring and 3.62 GHz on the replicas. The preset lands on t7 (0.416 V at
0.665 V), with the main ring 5 % slow, and the loop has to pull vctl to about 0.485 V, above V5.
There the ring's gain is about half of its gain in band 7, where the search without an offset puts
ratio 14 and where its pump code was chosen. The loop's bandwidth is halved for that retarget.

## Fix

The band search now looks one band further when its bracket is at the top of a band. A conversion
with four ones (the target between V4 and V5) in a band below 7 is followed by one more conversion
in the next band up, during both the full calibration and the single search after a lock timeout.
That band is stored if it brackets the target too, and otherwise the first band is kept. The
retarget's own conversion and its band steps are unchanged, and the state register keeps its four
bits, because the extra conversion reuses SEARCH and SEARCH_EVAL with a one-bit flag (probe). The
design calculator's mirror in bench/model.py (searched_band) follows the same rule.

With the replicas 5 % fast at ss, ratio 14 is now stored in band 7 and precharged to t1, and its
slowest retarget takes 458.0 ns. The runs below use the rule, with the code table and the pump
unchanged.

| Corner | lock_ns | Slowest retarget | bw_min_mhz | bw_max_mhz | pm_min_deg | Bench CPU |
|---|---|---|---|---|---|---|
| tt | 430.0 | 8 to 15 abandoned for 9, replicas 5 % slow | 7.389 | 13.184 | 54.64 | 432 s |
| ss | 514.0 | 10 to 9, replicas 5 % slow | 7.541 | 13.843 | 54.96 | 427 s |

The slowest ordered pair with the replicas 5 % fast is 8 to 9 (410.0 ns) at tt and 10 to 15
(490.0 ns) at ss. Each row is one run of `python3 bench/model.py` (model), with the ss variables set
by hand for ss. The tt run also wrote model/fit_tt.params. ff was not run.

The rule moves some ratios up a band even without an offset. At tt the design calculator puts ratio
8 in band 3 and ratio 13 in band 6, and at ss ratios 13 to 15 share band 7, with ratio 13 at
0.247 V, about 10 mV above V1. The code table was not changed. At tt the code that this corner
alone would pick for ratio 13 is now 5, where the table holds 8, and the largest bandwidth
(13.184 MHz) is at ratio 13 in band 6 with R and C at 0.8.

The logic bench has two cases for the rule. top_interval places the highest ratio of band 4 at
0.43 V and at 0.32 V in band 5, and requires band 5 to be stored. top_interval_kept moves band 5's
V1 to 1 % above the target, and requires band 4 to be kept. A copy of the logic without the rule
fails the first, and a copy that stores the second band only when it reads all zeros or all ones
fails both (Icarus runs of the two cases on the previous model/fit_tt.params).
