# logic: the band search's probe went the wrong way with the replicas fast

## What failed

With the replicas 10 % fast of the main ring, the band search stored band 3 for ratio 10. Band 4
reads 00001 there (target between V1 and V2), so the search probed band 3, which reads 01111 and
was stored because it brackets. The main ring in band 3 reaches only 2.416 GHz at 0.50 V, so lock
needs about 0.54 V on the straight extension of its curve, beyond the measured ring. With the
replicas 5 % fast, ratio 14 went the same way from band 6 into band 5, with its lock point at
0.459 V, above V5. Both come from the committed fit, model/fit_tt.params (model).

## Cause

A probe compares two brackets that both sit at an end of their band, one between V1 and V2 and the
other between V4 and V5. The converter's answers do not say which is safer, because that depends on
the sign of the replicas' offset, which the logic cannot see. With the replicas fast the main ring
needs more vctl than the replicas show, so the bracket between V1 and V2 is the safe one. With them
slow it is the other one. The old rule always took the probed band, which is right for a slow offset on
a step down and wrong for a fast one.

## Fix

A probed band is stored only where its own bracket lies away from its far end: below V4 (fewer than
four ones) after a step down, and above V2 (more than one one) after a step up. Otherwise the first
band is kept. probe is now a two-bit direction (probe_dir), since the rule depends on the step. The
search after a timeout uses the same states and follows the same rule. A retarget's band steps do
not probe, since they only step on all ones or all zeros, and they are unchanged.

bench/model.py (searched_band) and bench/preset.py (band_search) mirror the search and must follow
the same rule:

* After a bracket with four ones below band 7, band + 1 is taken only if it brackets with two or
  more ones.
* After a bracket with one one above band 0, band - 1 is taken only if it brackets with three or
  fewer ones.
* Otherwise the first band is kept, and a probed band is never probed again.

## Results with the replicas 10 % off

Cases replicas_fast and replicas_slow of `python3 bench/logic.py` run with fdc.offset at 0.10 and
-0.10 on model/fit_tt.params (model), and check that every stored band holds its target between V1
and V5 of the main ring.

| Offset | Ratio | Old rule | New rule |
|---|---|---|---|
| +10 % | 10 | band 3, about 0.54 V | band 4, 0.342 V |
| +10 % | 12 | band 4, 0.461 V | band 4, 0.461 V |
| +10 % | 14 | band 5, 0.459 V | band 5, 0.459 V |
| -10 % | 8 | band 3, 0.360 V | band 4, 0.234 V |
| -10 % | 12 | band 5, 0.356 V | band 6, 0.240 V |

Every other ratio is inside V1..V5 with either rule. The new rule's four misses stay within 16 mV of
V1 or V5, where the old rule's worst was about 90 mV past V5 and off the measured curve. The old
rule's column comes from the same cases run on a copy of the logic with the old rule (model). With
the replicas 5 % off either way, a Python copy of the search on the same fit (model) keeps every
ratio inside with the new rule and loses ratio 14 with the old one when they run fast.

The misses cannot be removed by the probe rule. With the replicas 10 % slow, ratio 8 reads 00001 in
band 4 and 01111 in band 3, and it must go to band 3. With them 10 % fast, ratio 10 reads the same
codes in the same bands and must stay in band 4. Even the fine answers agree, since both targets lie
in the upper half of both brackets (ratio 8 in band 3 by only 0.15 %). Ratios 12 and 14 with the
replicas fast end in bands that read three ones, so the replicas put the target between V3 and V4
while the main ring needs about 0.46 V. Keeping a band after a step down only below V3 saves ratio
14 but sends ratio 11 with the replicas slow to 0.145 V (a mutation below). A Python sweep over
every probe rule of this search (a step up after three or four ones, down after one or two, and keep
thresholds of 0 to 3 ones up and 2 to 5 down) left at least two ratios outside at +-10 %. The bands
of this fit overlap too little for a 10 % replica error, so the four misses are listed in
bench/logic.py and in signoff/pending, and the cases keep checking them.

Each mutation below was applied to a scratch copy of the logic and run with `python3 bench/logic.py`
(model). Where a listed miss stopped failing, it counts as a failure.

| Mutation | Failed checks | Cases that caught it |
|---|---|---|
| the old rule, any bracket kept | 7 | top_interval_far, bottom_interval_far, replicas_fast (ratio 10 in band 3, lock at 0.538 V), replicas_slow (two listed misses gone) |
| up and down swapped | 7 | the same four |
| a step down kept only below V3 | 4 | bottom_interval, replicas_fast, replicas_slow |
| a step up kept only above V3 | 3 | top_interval, replicas_fast |

Two corners were not run here, since the repository has no ring fit at ss or ff. At ss with the
replicas 5 % fast, ratio 14 was stored in band 7 with a bracket between V1 and V2 (model-replica-
offset-band.md), after band 6 read four ones. The new rule keeps band 6 there, where that note found
the main ring near 0.485 V and retargets to 14 taking 710 to 730 ns, before the boost existed. Bench
model must judge that corner again with the new rule in searched_band. At tt with exact replicas
ratio 9 moves back from band 3 (0.435 V) to band 4 (0.293 V), which model-replica-offset-band-
bottom.md named as a candidate for the tt margin.
