# Ring range and the replicas' offset

## What failed

On the first scaled ring (cd899a1), the model bench at ss stopped with "offset scan: the ring never
starts from 8 to 15" (run m1). The bench searches for the replicas' offset against the main ring that
puts the worst preset start 10.1 % off the target, fast and slow. With the replicas 9 % slow, the
worst start was only +9.0 %, and ratio 15 already had no band.

## Cause

Band 7 at ss reached 4.116 GHz at V5, 9.8 % over 3.75 GHz. That met the converter-window margin of
5 %, but replicas 9 % slow read 3.746 GHz there, below the target, so calibration found no band for
ratio 15. The ring's range has to keep a band for every ratio with the replicas off by the preset
row's 10 % and a little more, since the start error at a given offset also depends on the tap. The
same holds at the other end for ratio 8 at ff with the replicas fast, where band 0 read 1.807 GHz at
V1, 9.6 % under 2.0 GHz.

## Fix

The fixed load went from 66 to 59 fins and the bank from 31, 68 and 144 to 35, 77 and 163 fins, which
widens the range at both ends by about 5 %. Ring bench on 9bad958 (runs r3), schematic. The scratch
runs c2 of the same sizes with the bank's body on vdd gave the same figures to four digits.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 f(V1), band 7 f(V5) (GHz) | 1.556, 5.344 | 1.350, 4.326 | 1.728, 6.235 |
| band steps at V1 | 1.08 to 1.18 | 1.08 to 1.18 | 1.08 to 1.19 |
| window_margin_pct (worst ratio) | 12.58 (14) | 9.49 (14) | 13.58 (8) |
| fmin_ghz, fmax_ghz | 1.4366, 5.6136 | 1.2518, 4.6143 | 1.6139, 6.4079 |
| overlap_pct | 40.26 | 34.46 | 36.71 |

Replicas 13 % slow still find ratio 15 in band 7 at ss, and replicas 15 % fast still find ratio 8 in
band 0 at ff.

A first try at 54 fins of fixed load (c1) moved band 7 up by 10 % instead of 5 %, with steps up to
1.20.
