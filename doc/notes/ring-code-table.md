# Pump code table on the scaled ring

## What failed

With the code table chosen on the earlier ring (CODE_TABLE = 32'h7677_7667), the model bench at ss
on the widened ring (b6ab6ae, run m2) gave a smallest phase margin of 49.89 deg, against the
specification's 50, at N = 14 in band 6 with R and C at 0.8. Its smallest bandwidth was 5.59 MHz
at the same ratio (R and C at 1.2).

## Cause

The table was chosen from the earlier ring's curves. On the scaled ring, ratio 14 at ss is stored in
band 6 and locks at about 0.39 V, where band 6 runs 4.9 GHz/V. With the table's code 6 the loop's
gain there is the lowest of all ratios, and the crossover falls close to the filter's zero. The ss
measurement alone would pick code 9 for N = 14.

## Fix

The table was chosen again over the three corners with `python3 bench/model.py --choose` on
9bad958 (the same procedure as in model-replica-offset-band-bottom.md). It gives 6, 6, 6, 6, 6, 6, 8
and 7 for N = 8 to 15, which is CODE_TABLE = 32'h7866_6666. Code 8 is the largest that the
model bench accepts, since the boost saturates it at 31, 3.9 times the code. Ratio 15, the ratio of the loop, noise and
static phase benches, keeps code 7.

## Results

Model bench, schematic blocks and the real-number loop, on 9bad958 with the new table. The tt row
is `make fit`, which also wrote model/fit_tt.params.

| Corner | lock_ns | bw_min_mhz | bw_max_mhz | pm_min_deg | Run |
|---|---|---|---|---|---|
| tt | 342.0 | 6.681 | 11.191 | 53.03 | make fit |
| ss | 426.0 | 6.401 | 8.932 | 52.30 | m3 |
| ff | 366.0 | 7.694 | 12.229 | 55.26 | m3 |

With the old table on the same ring the tt figures were 422.0 ns, 7.459 to 12.295 MHz and 54.79 deg
(make fit on b6ab6ae).
