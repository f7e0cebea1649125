# logic: the boost ended on a frozen loop

## What failed

With the first cut of the acquisition boost, bench logic failed 5 checks: lor_midlock once and
lor_random four times, each with "band 5, code 7, ... set while the reference is flagged lost". The
pump code moved from 28 to 7 while the loop was frozen.

## Cause

The boost and the boosted code were plain reference-domain flip-flops. An outage during the boost
left both high, because the reference domain has no clock while the reference is stopped. The first
reference edge after the return found the main part frozen, and the freeze made the boost fall and
the code drop back to the table's on that edge, while lor was still flagged. Through the whole outage
the loop was frozen with R halved and the pump at four times its code. The bench's expectation was
right in what it caught. The logic was wrong, because a frozen loop should hold the table's code with
the boost off.

## Fix

boost is now the AND of its flip-flop and the inverted watchdog flag, like gate and pfd_en, and code
is decoded from boost and the table's code. The boost therefore ends at the moment the loop freezes,
and the code returns to the table's in that same time step. lor_wdog rises only after 8 watchdog
cycles with no reference edge, so it never meets a change of the boost flip-flop. The next reference
edge clears the flip-flop, so nothing moves when lor_wdog falls.

The testbench check was refined to match. band, p, sel, ring_en and fdc_fine still must not move at
all while either domain flags the loss. code may change only in the time step in which lor_wdog
rises, and then only to the table's code with boost low. That is stricter than before on the boost,
which the old check did not look at.

| Logic | lor_midlock | lor_random | lor_boost |
|---|---|---|---|
| first cut of the boost | 2 failed | 8 failed | 4 failed |
| fixed | 0 failed | 0 failed | 0 failed |

Both rows come from `python3 bench/logic.py` with the refined testbench and model/fit_tt.params
(model). The first row ran on a scratch copy holding the first cut of rtl/pll_ctrl.sv, where every
other case passes. Besides the code moving on the return, it reports "boost with code 28 ... pfd_en
0" for the frozen loop.

## Cases and mutations

The boost got its own assertions, held in every case, and three cases (boost, lor_boost and
write_boost). lol_relock now counts one boost in the relock and lol_hold none. Each mutation below
was applied to a scratch copy of the fixed logic and run with `python3 bench/logic.py` (model).

| Mutation | Failed checks | Cases and assertions that caught it |
|---|---|---|
| boost rises one edge after the ring starts | 136 | every case, boost rose without the ring and PFD |
| boost one cycle short (47) | 127 | every case, boost lasted 47 reference cycles |
| boost one cycle long (49) | 127 | every case, boost lasted 49 reference cycles |
| code twice the table's in the boost | 167 | every case, boost with the wrong code |
| no saturation at 31 (code 8 gives 0) | 32 | boost (forced entries), and every case that runs ratio 10 |
| lock counted and declared during the boost | 244 | every case, lock declared during the boost |
| clean cycles counted during the boost, lock only after it | 122 | every case, lock 1 reference edge after the boost ended |
| boost held through a freeze | 22 | lor_midlock, lor_random, lor_boost |
| code decoded from the flip-flop, not the gated boost | 26 | lor_midlock, lor_random, lor_boost |
| boost kept through a write | 22 | write_busy, write_boost |
| no boost while lol is set (the relock) | 3 | lol_relock, lol |
| boost in the band search too | 1997 | every case |

A missing reset on the boost flip-flop or on the table's code is caught by the reset test
(tests/test_logic.py plants both).
