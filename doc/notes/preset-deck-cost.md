# Preset deck: simulation cost

## What failed

The loop bench starts with `preset.preset(15, search="replicas")`: a replica sweep, the band search
on its frequencies, one conversion of fdc on transistors, a precharge run and the main ring at the
precharged voltage. At tt this part alone took 1395 s of CPU in a first run and 1857 s in a second
one on a busier machine, against 20 minutes for the whole loop bench. Every run in this note is of
the schematic without mismatch, with each ngspice run timed on its own.

| Part | Devices | Simulated | CPU at tt (s) | Newton iterations |
|---|---|---|---|---|
| Replica sweep, bands 0 to 7 | 611 | 19.4 ns | 227, 306 | 39431 |
| Integrator bias (ftime alone) | 130 | 150 ns | 52, 55 | 37494 |
| Conversion | 1784 | 21.6 ns | 1108, 1485 | 65119 |
| Precharge | | | 4.5, 2.2 | |
| Main ring | | | 3.9, 7.8 | |

The first run used the 146-device pre, the second the 63-device one. Iteration counts come from
ngspice's `rusage` in the second run and are the figure to compare, since the machine was shared and
the same deck's CPU time moved by up to half from run to run.

## Cause

Every Newton iteration evaluates every device, about 10 to 13 us a BSIM-CMG device here, and the
decks took about four iterations a time point. So the cost is the time points, and four things
added to them or to each one:

* The maximum step was 3 ps, but chgtol=1e-17 held the truncation-error control below it. The
  conversion took 13440 points over 21.6 ns (1.6 ps on average) and the sweep 9130 over 19.4 ns.
* The conversion's operating point failed plain Newton on a singular matrix (an internal node of a
  stopped ring stage) and took about 1600 iterations of dynamic gmin stepping, about 30 s.
* ngspice kept every node at every point. The conversion grew to 505 MB, and on a 6 ns cut of the
  deck this cost 12 % of the CPU (230 s against 202 s, with the same 8547 iterations).
* The bias run was held to a 10 ps step, and the sweep ran bands 0 to 3, which the search at
  ratio 15 never reads.

## Fix

| Setting | Before | Now | Check |
|---|---|---|---|
| chgtol | 1e-17 | 1e-16 | replicas of the conversion within 0.06 %, implied error within 0.006 points, at tt and ss |
| Conversion operating point | dynamic gmin stepping | `gminsteps=0` (source stepping) | every node within 0.16 mV of the gmin-stepping point at tt, 80 iterations against 1600 |
| Saved vectors | every node | `.save` of the written vectors | same iterations, 37 MB against 109 MB on the 6 ns cut |
| Bias run step | 10 ps | 20 ps | ib within 0.01 mV of the 10 ps run at tt and ss |
| Replica sweep | bands 0 to 7 | bands 4 to 7 after a 4 ns lead, bands 0 to 3 only if the search asks | band 4 within 0.32 %, bands 5 to 7 within 0.07 % of the full sweep at tt and ss |

At ff the replica decks stall at chgtol=1e-16 ("timestep too small", node `v5`, within 0.6 ns of
the rings' start) and at 3e-17, while 1e-17 runs. A second run at 1e-17 after a stall was tried by
hand and is not in the bench, because at ff the bias run that follows then finds no operating point
with either setting, so the preset deck fails at ff in any case.

The maximum step stays at 3 ps. With chgtol=1e-16 the sweep deck stalled at 4, 5 and 8 ps, and the
conversion at 5 ps after 12.5 ns.

After the change, runs of the same `preset.preset(15, search="replicas")` give (schematic, no
mismatch, 63-device pre):

| Part | CPU at tt (s) | Iterations at tt | CPU at ss (s) | Iterations at ss |
|---|---|---|---|---|
| Replica sweep, bands 4 to 7 | 127 | 17683 | 108 | 14647 |
| Integrator bias | 21 | 19629 | 27 | 19510 |
| Conversion | 559 | 29646 | 645 | 27803 |
| Precharge | 2.9 | | 3.1 | |
| Main ring | 4.3 | | 4.8 | |
| Total | 714 | | 788 | |

The same conversion deck took from 559 to 725 s in three runs at tt. At ss the first run (983 s,
with the conversion at 785 s) had 10318 conversion points against 7284 now, so the gain there is
smaller than at tt, since the slower edges kept the step nearer 3 ps already.

## What the conversion decides

The answer is the same at both corners:

| Corner | Band | Code (q0 to q4) | Tap |
|---|---|---|---|
| tt | 6 | 1 1 1 0 0 | m34 |
| ss | 7 | 1 1 0 0 0 | m23 |

| Corner | Level | f before (GHz) | f now (GHz) | Implied error before (%) | Implied error now (%) |
|---|---|---|---|---|---|
| tt | 1 | 3.03295 | 3.03201 | -0.165 | -0.166 |
| tt | 2 | 3.37736 | 3.37607 | -0.143 | -0.144 |
| tt | 3 | 3.74976 | 3.74813 | -0.107 | -0.110 |
| tt | 4 | 4.08223 | 4.08010 | -0.083 | -0.088 |
| tt | 5 | 4.36518 | 4.36291 | -0.078 | -0.080 |
| ss | 1 | 3.18666 | 3.18577 | -0.341 | -0.343 |
| ss | 2 | 3.49084 | 3.48976 | -0.289 | -0.291 |
| ss | 3 | 3.79952 | 3.79823 | -0.231 | -0.232 |
| ss | 4 | 4.08010 | 4.07866 | -0.178 | -0.181 |
| ss | 5 | 4.32392 | 4.32253 | -0.139 | -0.141 |

Note that level 3 at tt sits 0.007 % below 3.75 GHz, with 0.19 mV (before) and 0.26 mV (now)
between its integrators at the hold. Its answer is a coin toss for any change of the numerics, so a
later change of settings that flips it does not by itself show a fault.

At tt the precharged vctl is 0.37433 V in both runs, and the main ring there reads 3.93712 GHz
before and 3.93628 GHz now (err_pct 4.99 % and 4.97 %). swing_mv is 168.12 and 168.10, and
decision_err_pct -0.143 and -0.144. At ss the main ring read 3.74986 GHz in the first run and
3.73454 GHz now, because the new pre stops 2.3 mV lower (vctl 0.31117 V and 0.30890 V). Held at the
old vctl, the main ring reads 3.74986 GHz with the old settings and 3.75010 GHz with the new ones.

## What was not run

The loop bench and the preset bench (`bench/preset.py` main, with seeds) were not run with these
settings, and no mismatch seed was.

At ff the conversion does not run, with the old settings or the new. In the hand run at ff the sweep of bands
4 to 7 ran at 1e-17, the search chose band 4, and then the bias run found no operating point
("Transient op failed"), which the old settings also give in 6.6 s. The conversion deck on its own
falls through gmin and source stepping into ngspice's transient operating point both with and
without `gminsteps=0`, and neither had finished when stopped after 12 and 7 minutes of CPU.

Trap with `xmu` 0.45 and 0.49, gear, and looser reltol, abstol and vntol were tried on the sweep deck
and not taken. Gear cost more than trap at 3 ps at either step, `xmu` stalled at 5 ps and moved the
frequencies by 0.33 % at 3 ps, and the tolerances saved under 15 % of the iterations. The default
chgtol at 3 ps saved 1 % of the conversion's iterations against 1e-16. A 100 ns bias run left ib
0.9 mV off the 150 ns one. The read time after the decision (Q_READ) and the first reference edge
were left as they are, since each is worth under 3 % of the conversion.
