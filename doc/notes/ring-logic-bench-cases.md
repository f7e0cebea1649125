# Logic bench on the fit of the scaled ring

## What failed

On the fit that `make fit` wrote for the scaled ring (cd899a1 cells), the logic bench reported 5
failures. Four were listed misses that no longer failed (replicas_fast ratio 12 in band 4 and ratio
14 in band 5, replicas_slow ratio 8 in band 4 and ratio 12 in band 6). The fifth was hole_stuck,
which locked after its retry where it expects a timeout.

## Cause

The new bands are wider (f(V5) / f(V1) of 1.44 to 1.50 at tt) and step by 1.07 to 1.15, so each
target lies inside two or three bands' windows. With the replicas 10 % off the converter still
stores a band whose window holds the target on the main ring, which clears the four misses. For the
same reason, moving only the two bands next to the target no longer opens a hole. In hole_stuck the
retry's band search found band 4 untouched, and the loop locked there.

## Fix

The misses are off the list in bench/logic.py. The testbench's open_hole now moves every band on
each side that would still reach the target, so the target is 3 % outside every band, as the case
intends. With both changes `signoff sim signoff/pll.toml logic` gave 0 failures and 0 listed misses
(run l2), hole ended in lock after 2 conversions and hole_stuck in a timeout after 7.
