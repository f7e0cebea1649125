# Loop: the lock run passed a weak or half-dead pump

## What failed

The lock run held every block on transistors for five reference cycles, started with the feedback
late, and asked only that the divider count 15 and that vctl rise after the first edge. A pump at a
quarter of its current, or one whose down half was dead, passed, since a late start needs only the
up half and any rise of vctl counted. Its settling-run figures also never met the real ring: the
model agreement compared the real-number loop with a settling run whose oscillator was the same
fitted curve, so a gain error in the fit showed nowhere.

## Cause

One sign, one correction and no size. A lock run of five cycles also holds too few edges for the
response to show.

## Fix

The lock run holds ten reference edges. It starts at the lock voltage with the feedback about 20 ps
late, and from its edge 5 on the reference comes 40 ps later (its source is a PWL), which turns the
error early, so both halves of the pump must act in one run. At every edge the filter's charge,
C1 dvz + C2 dvctl read over two ring cycles either side of the pulse, is set against the pump's
current at the lock voltage (up or down, from the model bench's sweep) times the edge error. Summed
over the late edges and over the early ones, each must come within a factor of two of the pump's
charge, with the sign of the error. The divider must count 15 on every cycle between feedback edges.
The synthetic cases in `tests/test_loop.py` (a quarter of the current, a dead up half, a dead down
half, a wrong sign, a miscount, a missing edge) each fail.

The same start and step run in the real-number loop on the bench's fitted curve, and the two edge
sequences are compared as a share of the 40 ps step (lock_run_step_err_pct). In ten cycles the loop
takes out about a third of the step, so this figure is not very sensitive to the gain: on a ring
like the real one (3.75 GHz, 1.8 f/V, code 7) in `tests/test_rnloop.py`, a fit 20 % off in gain
moves it by 4.3 % (high) and 4.7 % (low) of the step, and a quarter of the pump current by 19.6 %.
Neither reaches the row's 20 %, so the charge check above is what catches a weak pump.

In `signoff sim signoff/pll.toml loop` (schematic) the lock runs gave:

| Corner | Late edges (ps) | Charge / pump, late | Early edges (ps) | Charge / pump, early | lock_run_step_err_pct |
|---|---|---|---|---|---|
| tt | 21.6 to 11.4 | 0.89 | -30.9 to -19.2 | 1.06 | 7.2 |
| ss | 21.9 to 11.7 | 1.17 | -30.5 to -23.7 | 0.90 | 4.6 |
| ff | 21.5 to 12.4 | 0.87 | -29.7 to -18.1 | 1.07 | 1.8 |

The ratios move in opposite directions on the two sides, which fits a small static offset in the pump
(about 2 ps of edge error at tt) rather than a wrong current.
