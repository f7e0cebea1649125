# Loop: the lock point was read through the ring's start-up

## What failed

The first lock run with a reference step (`signoff sim signoff/pll.toml loop --corner tt`, schematic)
drifted late against the real-number loop on the fitted curve. Its late edges fell from 21.4 to
16.1 ps where the model fell to 12.1 ps, and after the step they rose from -25.3 to -11.6 ps where
the model rose from -30.3 to -18.5 ps. lock_run_step_err_pct was 17.1 %.

## Cause

The ring held at the lock voltage was read from 1 ns after its start to the end of its 10 ns run.
A started ring runs fast while the band plates behind its off switches settle
(ring-bank-drift.md): in that run it was 0.7 % fast in its second nanosecond, 0.15 % in its third
and 0.05 % in its fourth, and it still fell by about 0.02 % between 5 and 10 ns. The mean over the
whole run was about 0.03 % above the ring that the lock run holds from its first judged edge on, about
4 ns after its start. Over nine cycles 0.03 % is about 10 ps, a quarter of the 40 ps step. Rerunning
the real-number loop of that run with the curve scaled from 3.74981 to 3.7487 GHz at the lock
voltage gave 2.5 % instead of 17.2 %.

## Fix

The lock point is read from 5 ns after the ring's start to its end at 10.5 ns, and the staircase's
first level from 2.5 ns after the start. In the next run of the bench at tt (schematic) the lock
point came out 0.015 % slow at 0.34748 V and lock_run_step_err_pct was 7.2 %. The ring in the lock
run is still a little faster than the model (its late edges fall from 21.6 to 11.4 ps against
13.6 ps in the model), which fits a residual of about 0.01 %.
