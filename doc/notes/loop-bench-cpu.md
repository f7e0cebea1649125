# Loop: the bench's CPU time

## What failed

In the CI of 3639c92 the loop bench took 1329, 1147 and 1518 s of CPU at tt, ss and ff, over the
20 minutes a corner that a bench may take and far over the 15 it should take.

## Cause

The preset deck ran the replica sweep (five rings at every level of a half bank) only to pick a
band and a tap, which bench preset measures anyway. The watchdog ran in both runs, where nothing
reads it, and its edges set time steps. The settling run was 100 cycles long.

## Fix

* The bench's start runs the main ring with its divider and output buffers in each band that the
  logic's band search visits, one staircase deck over the nine ladder levels a band (about 20 ns of
  ring, about a minute at tt). The coarse code and the fine answer are those levels' own frequencies
  against N x 250 MHz, as ideal replicas. The precharge then runs on transistors, and the ring is
  held where it settles for the preset error. The chosen band's staircase is also the oscillator
  curve, so the fit needs only the point at the lock voltage.
* The lock run holds wdog_en low, and the settling run leaves the watchdog out. The power figure
  adds the watchdog's own 20 ns run (9.0, 5.2 and 16.0 uW at tt, ss and ff).
* The settling run is the boost's 48 cycles, 10 more and the 20 judged, 77 cycles in all. The boosted
  loop came inside 25 ps after 85, 33 and 77 ns at tt, ss and ff, and the boost ends at 197 ns.
  The run later took its length from the end of the boost, which follows the logic's rule on the
  run's own flags (loop-boost-rule.md).

Looser tolerances, tried at tt on copies of the bench's decks (the staircase an earlier one of
25 ns):

| Deck | Setting | Result |
|---|---|---|
| staircase, band 6 | trap, chgtol 1e-17, 5 ps (kept) | 78 s, runs to its end |
| staircase, band 6 | trap, chgtol 1e-16 | stops at 13.8 ns, timestep too small at node en |
| staircase, band 6 | trap, chgtol 1e-15 | stops at 1.1 ns, the same |
| staircase, band 6 | gear, chgtol 1e-17 | 146 s, within 0.04 % of trap |
| staircase, band 6 | gear, chgtol 1e-16 | 86 s, 0.1 to 0.2 % slower than trap |
| lock run, watchdog off | trap, chgtol 1e-16 | stops at 3.7 ns of 42, timestep too small at node ref |

None reaches its end faster with the same frequencies, so every deck keeps chgtol 1e-17. At ff a
staircase in band 4 at a 5 ps step ran to its end, 0.07 to 0.09 % slower than at 2.5 ps; an
earlier staircase in band 3 cost 96 s at 5 ps against 112 s at 2.5 ps. The ring decks at ff stay at
2.5 ps, since the bench fits its time there. The lock deck at 5 ps was not tried at ff.

CPU of each part (s) in `signoff sim signoff/pll.toml loop` (schematic), on a shared machine:

| Corner | Start | Fit | Blocks | Settling run | Lock run | Total |
|---|---|---|---|---|---|---|
| tt | 138 | 28 | 18 | 109 | 290 | 586 |
| ss | 156 | 27 | 19 | 101 | 260 | 564 |
| ff | 101 | 38 | 18 | 120 | 348 | 626 |

The start at ss searched three bands, at tt two and at ff one. The real-number runs and the
watchdog's run take under a second each. The bench's time limit in signoff/pll.toml went from 100
minutes to signoff's default of 30.

With every key of the real-number loop measured at the corner (loop-step-run-keys.md) and the
settling run's oscillator at the ring's rate on the sparse solver (loop-settle-oscillator-rate.md,
loop-settle-sparse-solver.md), `signoff sim signoff/pll.toml loop` on f5771d2 took, in s of CPU
(schematic, two corners at a time on a shared machine):

| Corner | Start | Fit | Blocks | Settling run | Lock run | Real-number runs and watchdog | Total |
|---|---|---|---|---|---|---|---|
| tt | 115.8 | 25.6 | 52.6 | 79.5 | 231.5 | 0.5 | 505.9 |
| ss | 134.7 | 24.0 | 46.0 | 52.2 | 208.2 | 0.4 | 465.8 |
| ff | 96.2 | 33.2 | 57.5 | 78.6 | 283.1 | 0.5 | 549.6 |

The settling run was 56, 40 and 51 cycles long. Each total also holds the bench's start-up before
its first part, under half a second.
