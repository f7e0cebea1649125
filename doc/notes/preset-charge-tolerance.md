# Preset bench: charge tolerance of the ring decks

The preset bench's ring decks (replica sweeps, fine sweeps, main ring, integrator bias and the
conversion) now run at `.option chgtol=1e-15` instead of 1e-16. The maximum step (3 ps, 2.5 ps at
ff) then sets the step everywhere. A deck that stops on a time step too small runs once more at
1e-16, and the bench names such runs on its `* runs repeated` line. The precharge decks now keep
only the vectors they write, as the other decks already did.

## What failed

On the junction geometry (branch junc8 at 5cf008c) the bench took 1158, 727 and 1359 s of CPU at
tt, ss and ff, against 852, 617 and 1199 s in the CI of d8ee855. At ff that is over the 20 minutes
a bench may take at a corner, and the bench was about a third of the whole signoff run.

## Cause

In these decks over 90 % of the CPU is the device evaluation (ngspice's matrix load time), so the
cost follows the Newton iterations. At 1e-16 the truncation error of the smallest device charges
cut the step below the maximum at tt and ff and rejected about a fifth of the steps. At ss the
edges are slower and the step was already the maximum.

| Deck (schematic, seed 1) | chgtol | Steps tried | Rejected | Mean accepted step | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|
| replica sweep, ff | 1e-16 | 12289 | 2980 | 1.74 ps | 45784 | 192 |
| replica sweep, ff | 3e-16 | 8332 | 1199 | 2.27 ps | 32348 | 111 |
| replica sweep, ff | 1e-15 | 6536 | 0 | 2.48 ps | 26796 | 115 |
| replica sweep, tt | 1e-16 | 8245 | 1714 | 2.48 ps | 30368 | 100 |
| replica sweep, tt | 1e-15 | 5459 | 0 | 2.97 ps | 21414 | 75 |
| conversion, ff (seed 2, ratio 8) | 1e-16 | 12892 | 2332 | 2.05 ps | 46216 | 568 |
| conversion, ff (seed 2, ratio 8) | 1e-15 | 8720 | 0 | 2.48 ps | 32620 | 389 |

These are copies of the bench's own decks from runs base_ff and base_tt, run with `rusage` in
build/runs/presetcpu8/prof. CPU moved with the machine's load (8 to 17 here), so the iterations are
the figure to compare. At ss the replica sweep of run base_ss accepted 5490 steps at 1e-16 and 5459
at 1e-15, and the bench's CPU did not change there.

## How much the figures move

Against the bench at 1e-16, the replica sweep at ff read within 0.087 % at 1e-15 and within
0.049 % at 3e-16. The largest moves are in band 7 at 4.5 to 6.7 GHz, above every target, where
both looser settings read slower. A copy of the same deck at a 1.25 ps maximum step and 1e-16 gives
a reference.

| Replica sweep, ff, seed 1 | Largest distance from the 1.25 ps run | Same, replicas below 4.2 GHz |
|---|---|---|
| 2.5 ps, 1e-16 (the bench before) | 0.039 % | 0.039 % |
| 2.5 ps, 3e-16 | 0.065 % | 0.051 % |
| 2.5 ps, 1e-15 (the bench now) | 0.104 % | 0.053 % |

So near the targets the decks are about 0.015 % further from the finer run than before, against a
decision allowance of 1.5 %.

The whole bench was then run before and after the change, `signoff sim signoff/pll.toml preset
--corner C --out build/runs/presetcpu8/RUN`, schematic, seeds 1 and 2. Runs base_tt, base_ss and
base_ff are junc8 at 5cf008c, and tol_tt, tol_ss and tol_ff this change at ccfd070. base_ss and
tol_ss ran side by side at a load of about 9, base_tt and base_ff side by side at about 17, and
tol_tt and tol_ff side by side at 12 to 17.

| Figure | base_tt | tol_tt | base_ss | tol_ss | base_ff | tol_ff |
|---|---|---|---|---|---|---|
| err_pct | 5.443 | 5.434 | 4.937 | 4.934 | 5.461 | 5.457 |
| chain_err_pct | 5.443 | 5.434 | 4.937 | 4.934 | 2.684 | 2.696 |
| swing_mv | 168.60 | 168.60 | 98.84 | 98.83 | 249.75 | 249.78 |
| decision_err_pct | 1.138 | 1.133 | 1.419 | 1.419 | 1.463 | 1.469 |
| window_err_cycles | 0.0501 | 0.0507 | 0.0341 | 0.0341 | 0.0202 | 0.0203 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| Conversion code (q0 to q4) | 11000 | 11000 | 11000 | 11000 | 10000 | 10000 |
| Largest replica move | | 0.068 % | | 0.023 % | | 0.095 % |
| Largest fine replica move | | 0.043 % | | 0.016 % | | 0.050 % |
| Largest composed error move (points) | | 0.020 | | 0.014 | | 0.022 |

Every seed kept its band searches, coarse outcomes and taps (the plans are equal), the precharge
errors are the same to the last digit, and each conversion ran at the same seed and ratio with the
same code. No run stalled.

## CPU before and after

| Part (s) | base_tt | tol_tt | base_ss | tol_ss | base_ff | tol_ff |
|---|---|---|---|---|---|---|
| Replica sweeps, coarse | 267.9 | 167.4 | 183.5 | 181.9 | 406.2 | 208.1 |
| Replica sweeps, fine | 175.2 | 122.7 | 120.8 | 120.2 | 217.4 | 134.7 |
| Main ring | 47.5 | 46.1 | 49.9 | 50.9 | 64.5 | 50.5 |
| Precharge | 32.8 | 28.5 | 49.4 | 49.8 | 20.9 | 20.3 |
| Integrator bias | 15.8 | 13.7 | 15.9 | 13.6 | 18.8 | 17.2 |
| Conversion, with its start | 618.6 | 429.7 | 307.7 | 310.1 | 630.7 | 494.1 |
| Total (cpu_s) | 1157.7 | 808.1 | 727.2 | 726.6 | 1358.6 | 924.9 |

The bench is 30 % cheaper at tt, 32 % at ff and the same at ss. The precharge decks' `.save`
gave the same waves at about a tenth less CPU in a scratch pair (6.6 and 6.7 s against 6.2 and
5.7 s), which is within the machine's spread on the whole bench.

## Tried and not taken

* chgtol 3e-16 saves 29 % of the iterations at ff against 41 % for 1e-15, for a smaller move
  (table above). Both are within 0.1 %, so the larger saving was taken.
* reltol 2e-3 on top of chgtol 1e-15 cut the iterations of the ff replica sweep by 2 % only.
* 3 ps at ff at 1e-15 stopped on a time step too small at 16.1 ns, in band 7, with a singular
  matrix at the internal drain node of a ring cell's load device, so ff keeps 2.5 ps.
* Fine sweeps with only the replicas that some ratio reads. At tt and ff no ratio read replica 4's
  fine level, which is a quarter of the fine sweep, but a fine deck at tt without that replica read
  the other three 0.03 to 0.09 % faster in every band, because each replica loads the ladder. The
  conversion always has all of them on the ladder, so the sweep keeps them.
* A settling time of 0.45 ns instead of 0.7 ns in every hold but the one after the rings start,
  with the measured 1.3 ns kept. On the waves of the tol runs the measured frequencies moved by
  0.045 % at most at tt and ff, but by 0.105 % at ss in the hold after the start, while the ladder
  still recovers. We estimate that it would save about 4 % of the bench.
* Starting the conversion's reference and en 0.75 ns earlier, and reading q 0.3 ns after the
  decision instead of 0.6 ns. Together that is under 5 % of the conversion.

## Where it stands

At ff the bench is at 925 s, well under the 20 minutes of a corner but above the 600 s that would
leave room in the whole signoff run. The conversion is over half of it. Its deck holds about 1800
devices for 21.6 ns that fdc's timing fixes, and it now runs at the maximum step throughout
(32620 iterations at ff), so it can only get cheaper through fdc itself or a larger maximum step,
which stalls at ff. The replica sweeps take most of the rest, and each of the cuts above that would
shorten them moves their figures or changes the replicas' loads.

All figures in this note are from the schematic. No seed other than 1 and 2 was run. The pre, loop
and model benches also run precharge decks and were not run; the scratch pair above gave the same
waves with and without the `.save`.
