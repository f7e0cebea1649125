# Preset bench: CPU a corner

## What failed

In the CI of 3639c92 the preset bench took 1550 s of CPU at tt and 1348 s at ss, against 10 minutes a
corner, and stopped at ff (fdc-ff-start.md). The bench now prints the CPU of its ngspice runs by
part (`cpu_replicas_s` and so on), so we can see where it goes.

## Where it goes

Runs of `signoff sim signoff/pll.toml preset --corner C --out build/runs/preset/RUN`, schematic,
seeds 1 and 2, on the shared 8-core machine. The first three runs already had the fine sweeps of
four replicas and the main-ring runs kept between compositions (below). The last three add the
2 ns holds.

| Part | tt2 | ss3 | ff3 | tt4 | ss4 | ff4 |
|---|---|---|---|---|---|---|
| Replica sweeps, coarse | 152 | 146 | 222 | 128 | 97 | 170 |
| Replica sweeps, fine | 74 | 57 | 126 | 70 | 51 | 98 |
| Main ring | 36 | 41 | 53 | 34 | 35 | 42 |
| Precharge | 26 | 37 | 27 | 25 | 33 | 26 |
| Integrator bias | 12 | 12 | 12 | 12 | 11 | 12 |
| Conversion, with its start | 315 | 288 | 367 | 295 | 238 | 350 |
| Total (cpu_s) | 615 | 581 | 806 | 563 | 464 | 698 |

Runs tt5, ss5 and ff5 at commit 1001dcb, the same bench with the worst preset printed, took 567, 545
and 778 s (conversion 299, 298 and 423 s). The figures were the same as in tt4, ss4 and ff4 to the
last printed digit, so the spread between the two sets is the machine's.

The machine's load moved between about 1 and 11 during these runs, and the same deck's CPU moves
with it by up to a third. ff runs every ring deck at 2.5 ps, so its ring parts cost about a fifth
more than at tt.

## What was changed

* The fine sweep runs replicas 1 to 4 only. Replica 5 stays on v5 in a fine conversion, the logic
  never reads its fine answer, and the coarse sweep has already measured it there in every band.
  That is a fifth of the fine sweep.
* The main ring runs each (band, tap) pair once a seed. When the composition is redone with the
  measured decision error, or a conversion reaches a new tap, only the new pairs run. In tt2 this
  was one pair of 2.2 ns at seed 2 instead of the seed's whole 27 ns deck again.
* Every band is held 2 ns, measured after 0.7 ns, in the sweeps and the main-ring runs. The slow bands
  used to be held up to 3.4 ns so that a 0.75 GHz replica at ss still had two edges. Every target
  is 2 GHz or more, so a replica below 1.6 GHz only has to read slow, and one with fewer than two
  edges reads a bound of 1.54 GHz. That is a sixth of the coarse sweep at every corner, and of the
  fine sweep and main ring where they use bands 0 to 3.

## Did the figures move

Between the runs before and after the 2 ns holds (tt2 and tt4, ss3 and ss4, ff3 and ff4), every
replica above 1.6 GHz moved by at most 0.11 %, every fine level by at most 0.06 %, and every
composed preset error by at most 0.07 points. The bands that keep their 2 ns hold move too, by up to
0.06 %, because they now come earlier after the rings start, while the ladder taps still recover.
err_pct went from 7.212 to 7.234 % at tt, stayed at 5.994 % at ss and went from 8.465 to 8.490 % at
ff. The conversions gave the same codes and decision errors.

Two choices changed, both at the edge of the allowance. At tt, seed 2, ratio 11, replica 4 in band 4
read 1.553 % fast in tt2 and 1.578 % fast in tt4, against an allowance of 1.554 and 1.555 % (the
measured decision error), so tt2 kept the quarter tap above (+3.39 %) and tt4 did not (-0.88 %). At
ss, seed 1, ratio 13, replica 1 in band 7 read 1.485 and 1.511 % slow against 1.5 %, so ss3 kept a
second outcome in band 6 (+2.95 %) and ss4 did not (+0.90 %). A replica that close to the allowance
flips with any change in the numerics.

## Where it stands

With the 2 ns holds, tt and ss are under 10 minutes in every run (464 to 567 s). ff is at 11.6 to
13 minutes, under the 20-minute limit of a bench. At ff the conversion alone is 350 to 420 s, because every ring deck runs at 2.5 ps there
and a conversion cannot be made cheaper by splitting it. The rest of the ff bench is about 360 s.

## Not taken

* One conversion deck a replica (preset-conversion-split.md): it costs as much as the full deck.
* Gear, or trap at 3 ps, for the ring decks at ff. On a five-replica sweep of bands 0 to 4 at ff, trap at
  3 ps stopped on a time step too small at 1.4 ns, gear at 3 ps took 93 s and gear at 4 ps 98 s
  against 71 s for trap at 2.5 ps, and both read 0.03 to 0.07 % slower. The conversion deck alone
  did run at 3 ps at ff (seed 1, ratio 12, same code, decision error 2.079 against 2.062 %), but in
  8139 time points against 8640 for a step held at 2.5 ps, because the edges already limit the step
  there. That saves too little to risk a stall in a later run.
