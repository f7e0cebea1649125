# model: lock_time at ff with the replicas 5 % slow

## What failed

The first run of bench model at ff gave lock_ns = 846.0 ns, over the 600 ns of the specification's
lock_time row. With the replicas 5 % slow, every retarget to ratio 8 took 834 to 846 ns (11 to 8 was
the slowest), and every other retarget at most 458 ns. With the replicas 5 % fast the worst was
418.0 ns. The same run gave bw_max_mhz = 16.133, over the 15 MHz limit, at N = 8 in band 1 with R
and C at 0.8. The run is the ff model sweep in build/signoff/pll.sim.model/spec/model/ff (model).

## Cause

This is the mirror of the ss case in model-replica-offset-band.md. At ff the replicas, 5 % slow,
read 2.0 GHz in band 2 as 00001 (1.995 GHz at V1 and 2.229 GHz at V2), so band 2 is stored for ratio
8 and the preset lands on t0. The main ring is 5 % fast of the replicas and needs 0.215 V in band 2
for 2.0 GHz, below V1, where the fitted gain is 1.11 GHz/V. In band 1 the same target is at 0.291 V
with 4.37 GHz/V. The loop's bandwidth drops to about a quarter for every retarget to ratio 8.

The bandwidth was too high because the code table had been chosen at tt and ss only, and the unit
pump current at ff is 4.0 uA against 3.0 uA at tt.

## Fix

The band search also looks one band further when its bracket is at the bottom of a band. A
conversion with one one (the target between V1 and V2) in a band above 0 is followed by one more
conversion in the next band down, which is stored if it brackets the target, and otherwise the
first band is kept. Only one extra conversion is made in a search, so a band reached by either rule
is not probed again. The logic bench has two cases for it (bottom_interval and
bottom_interval_kept), and searched_band in bench/model.py follows the same rule.

The rule also moves ratios down a band without an offset. At ff ratios 8, 9 and 12 go to bands 0, 1
and 3. At tt ratio 9 goes from band 4, where it sat 40 mV above V1, to band 3 at 0.435 V, 15 mV
below V5, because band 3 brackets it there and is not probed again.

The code table was chosen again from all three corners with the rule in place (loop.choose_table on
the operating points of bench model's corner measurement at tt, ss and ff). It is 6, 7, 8, 7, 7, 7,
6 and 7 for N = 8 to 15, which is CODE_TABLE = 32'h7677_7876.

## Results

Each row is one run of `python3 bench/model.py` (model) with the rule and the new table, the ss and
ff variables set by hand. The tt run also wrote model/fit_tt.params.

| Corner | lock_ns | Slowest retarget | bw_min_mhz | bw_max_mhz | pm_min_deg | Bench CPU |
|---|---|---|---|---|---|---|
| tt | 586.0 | 10 to 14, replicas 5 % fast | 6.249 | 11.505 | 51.89 | 618 s |
| ss | 514.0 | 8 to 14, replicas 5 % fast | 6.450 | 9.753 | 52.43 | 550 s |
| ff | 458.0 | 8 to 13, replicas 5 % fast | 7.805 | 12.691 | 55.47 | 743 s |

The tt lock time rose from 430.0 ns to 586.0 ns, 14 ns under the limit. The smallest bandwidth and
margin at tt are at N = 9 in band 3, where the rule now puts that ratio near V5. Keeping the lower
band only when its answer has fewer than four ones would leave that ratio in band 4, and is a
candidate if the tt margin has to grow. It was not run.

`python3 bench/logic.py` on the new model/fit_tt.params gave 0 failures in 10,690 checks. A copy of
the logic without the rule fails bottom_interval (band 4 stored and locked for ratio 9, band 3
expected). The kept case was not run against a faulty copy.
