# Preset bench: the comparator case

The preset bench composes preset_error from each seed's replica frequencies. The band search and
both conversions are taken as exact decisions, except that a level within the measured decision
error of the target may read either way, and the worst tap that any such code reaches counts. The
decision error is measured on one conversion of fdc on transistors. Until now that figure came from
the two integrators' swings at the hold (implied_err_pct), and the conversion ran at the seed and
ratio with the least composed margin.

## Why the bench missed the fault

fcmp stores little of its preamplifier's offset, so a comparator with an ordinary tail draw on its
input pair misreads a replica that runs 10 % or more off the target. The bench could not see this,
for two reasons:

* The integrators' swings at the hold leave the comparator out, so the measured decision error
  (1.13 to 1.47 % in the CI of 21f7523) said nothing about it, and the composition allowed 1.5 %.
* The one conversion on transistors ran where the composition had the least margin. Its comparators
  happened to read right, and a wrong answer could only have shown up there by chance.

## The case

The bench now runs one fixed case on transistors at every corner, in place of the conversion at the
seed and ratio of least margin:

| Item | Value |
|---|---|
| Mismatch | seed 1, every device with its own draw |
| Drawn comparator | comparator 4 (xcmp4), Npa at +2.51 mV and Npb at -17.64 mV |
| Ratio | 12 (3.0 GHz) |
| Band | the one that seed 1's band search stores for ratio 12 (4 at tt, 6 at ss, 3 at ff) |
| Coarse conversion | on transistors (`conversion()`), from the settled bias |
| Fine answer | composed from seed 1's fine replicas, either way within the measured decision error |
| Main ring | run at every tap that the coarse code reaches, precharged from both ends |

Npb's sigma is 5.3 mV (four fins, two fingers), so -17.64 mV is 3.3 sigma. Among the converter's
1800 devices about two draws that far out are expected, so this is an ordinary tail and not a
corner case. `mismatch.by_path` takes the two values as fixed draws for the paths xcmp4/npa and
xcmp4/npb, and every other device keeps seed 1's draw.

The coarse code goes through `retarget` and `fine_taps` as the chain check did, and the taps it
reaches join ratio 12's choices for seed 1, so their worst error counts in err_pct. The bench
also prints it as case_err_pct.

A single conversion only says on which side of its turning point each comparator lies. So comparator
4's seeded copy is also run alone on the case conversion's own target, replica and cmp waves. Its
nodes start where the conversion's start point holds them, except that the undecided latch starts
on the side it leans to, which avoids a stall in the first 50 ps. The replica's fall is scaled by
bisection, within 50 % of the target in eight steps, until its answer turns. Each run holds 37
devices and takes about 1.3 s of CPU. The far end of the interval is printed as comparator_err_pct
and joins the measured decision error (decision_err_pct), which then widens the composition at
every ratio and seed, as the integrators' figure always did. The ideal sources leave out the
comparator's kickback onto the integrators. In scratch runs on the tt case's waves the turn moved by
0.07 % between waves kept to 1 mV and to 0.2 mV, and by 0.1 % between a 10 ps and a 3 ps step.
Comparators 1, 2, 3 and 5 are not run alone.

A fine conversion on transistors would cost as much as the coarse one (184 to 297 s of CPU in the
runs below, about 490 s at ff in CI). That would take ff's 908 s in CI past the 1200 s a bench may
take at a corner, so the fine answer is composed, and the bench says so.

## Figures on the cells before the comparator's repair

Runs of `signoff sim signoff/pll.toml preset --corner C` on the schematic, seeds 1 and 2, at commit
ec4ba67 (runs tt, ss and ff). Runs tt1, ss1 and ff1 are the same case at commits 1dbaa16 (tt) and
a53f2be (ss, ff), before the comparator's turning point joined the decision error.

| Figure | tt1 | ss1 | ff1 | tt | ss | ff |
|---|---|---|---|---|---|---|
| Band of the case | 4 | 6 | 3 | 4 | 6 | 3 |
| Replica 4 against the target | +11.40 % | +16.81 % | +11.89 % | +11.40 % | +16.81 % | +11.89 % |
| Coarse code (q0 to q4) | 11000 | 10010 | 11000 | 11000 | 10010 | 11000 |
| Comparator 4 turns between (%) | | | | +11.33, +11.72 | +26.17, +26.56 | +6.25, +6.64 |
| integrator_err_pct | 1.658 | 1.607 | 2.109 | 1.658 | 1.607 | 2.109 |
| decision_err_pct | 1.658 | 1.607 | 2.109 | 11.719 | 26.563 | 6.641 |
| case_err_pct | 1.807 | 1.005 | 2.434 | 7.516 | 5.800 | 8.656 |
| wrong_decisions | 0 | 1 | 0 | 0 | 0 | 0 |
| err_pct (preset_error, at most 10 %) | 5.434 | 4.934 | 5.457 | 15.291 | 25.507 | 10.759 |

On its own decisions the case lands within 10 % at every corner. At tt comparator 4 turns at +11.3
to +11.7 %, and replica 4 runs at +11.40 %, so it reads right by a hair. At ss it reads replica 4
at +16.81 % as slow, and the code 10010 still lands 1.0 % off, because the logic takes the bracket
from the number of slow levels and level 3 reads fast. At ff it turns at +6.3 to +6.6 %, and replica 4
lies beyond that.

With the turning point in the decision error, the row fails at every corner, with 15.29 % at tt
(seed 2, ratio 10), 25.51 % at ss (seed 2, ratio 9) and 10.76 % at ff (seed 1, ratio 8). At tt the
composition of seed 1, ratio 12 now holds band 4 t6 at +13.33 %, which is where comparator 4 sends
the preset when replica 4 runs within its turn. The composition applies comparator 4's error to
every level of both seeds, as it did with the integrators' figure, so it bounds the other
comparators by the drawn one.

## Relock after a lost reference

ftime's switched-capacitor bias runs only on the reference. On the logic bench's outage cases at tt
(lor_locked, lor_midlock and lor_convert, in Icarus with a monitor on fdc_en) en rose on the 14th
reference edge after the return: eight edges for the detector to clear lor, two for its synchroniser
in the reference domain, then FROZEN, START and STOP. `relock_bias` runs ftime for the usual 150 ns,
stops the reference low (which leaves csw off the diode) and brings it back, and reads ib and the
diode node ibr at the start of the conversion deck, one nanosecond before that 14th edge. The
conversion then starts from both.

The detector sets lor after 8 watchdog cycles without a reference edge, about 16 ns at tt, and the
logic relocks the same way after every longer outage. So the bench takes a long stop. The bias
keeps falling through the stop, roughly by the logarithm of its length (runs of `relock_bias` at tt,
seed 1, outside signoff, at commit 1dbaa16):

| Stop | ib at the return | ib at the conversion | Below its settled 460.1 mV |
|---|---|---|---|
| 40 ns | 382.5 mV | 438.4 mV | 21.7 mV |
| 400 ns | 235.9 mV | 402.5 mV | 57.6 mV |
| 2 us | 180.8 mV | 386.8 mV | 73.4 mV |

The bench uses 2 us (RELOCK_STOP). Longer outages leave ib lower still, by about 20 mV more a decade
of stop judging from these three, and were not run.

The relock costs a 2.2 us bias run and a second conversion, about 370 s of CPU at tt, so it runs only
with PRESET_RELOCK=1, for sweeps outside CI. It then prints relock_err_pct, relock_low_mv,
relock_decision_err_pct and relock_wrong_decisions. Its decision error and its comparator's turning
point widen every ratio's composition, since a relock can follow a retarget to any ratio.

Run relock_tt (`PRESET_SEEDS=1 PRESET_RELOCK=1`, tt, commit ec4ba67) and run relock_tt1 (commit
61e0976, before the turning point) gave:

| Figure | relock_tt1 | relock_tt |
|---|---|---|
| ib at the conversion | 386.8 mV, 73.4 mV low (ibr 441.7 mV) | the same |
| Coarse code | 11010, replica 4 at +11.40 % read slow | the same |
| Decision error from the integrators | -3.693 % | -3.693 % |
| Comparator 4 turns between | | +28.52 and +28.91 % |
| relock_err_pct (taps reached, worst) | 3.879 (band 4 t4) | 8.806 (band 4 t5) |
| err_pct, seed 1 only | 8.302 | 28.124 |

The integrators' error comes from ib recovering during the conversion, since the replica windows
open later than the target window. After the return comparator 4 reads replica 4 slow, because the
swings are smaller and its offset is a larger share of them. At ss, on the relock conversion's waves
of a run at commit 12c6056, comparator 4 read slow at every step up to +50 %, so the relock form of
the bench stops at ss with "does not turn within 50 %". The relock was not run at ff.

## On the repaired comparator

fcmp now stores the offset of each of its three stages at that stage's gates
(doc/notes/fcmp-offset-storage.md). The clean-clone CI of commit a823504 ran the bench on it
(schematic, seeds 1 and 2; the CI of 3d9137e gave the same figures):

| Figure | tt | ss | ff |
|---|---|---|---|
| Coarse code of the case | 11000 | 11000 | 11000 |
| Replica 4 against the target, read | +11.40 %, fast | +16.81 %, fast | +11.89 %, fast |
| Comparator 4 turns between (%) | +0.39, +0.78 | +1.56, +1.95 | +0.00, +0.39 |
| integrator_err_pct | 1.658 | 1.607 | 2.109 |
| decision_err_pct | 1.658 | 1.953 | 2.109 |
| case_err_pct | 1.807 | 1.005 | 2.434 |
| err_pct (preset_error, at most 10 %) | 5.434 | 4.934 | 5.457 |
| cpu_s | 378.9 | 356.8 | 441.4 |

The turning point is found on the conversion's own waves, so it holds level 4's integrator error as
well as the comparator's, to the 0.39 % that eight bisection steps resolve.

The relock form on the repaired comparator (runs relock_tt and relock_ss, `PRESET_SEEDS=1
PRESET_RELOCK=1`, commit 1e1e211) read every level right at tt and at ss, but the integrators were
now the limit. At ss ib was 143.2 mV below its settled level when the conversion started on the 14th
edge, the integrators' swings fell from about 99 mV to about 30 mV, and their decision error reached
-8.56 % (-3.69 % at tt). Composed over every ratio with that error, the row reached 15.48 % at ss
(9.36 % at tt), although the case's own code landed 5.80 % off. The logic now waits RETURN_CYCLES
(64) reference cycles in FROZEN before it converts (doc/logic.md), so en rises on the 77th edge
after the return (confirmed in Icarus on lor_convert). The same run at ss on that logic (commit
a823504, run relock2_ss) started with ib 3.6 mV low and gave:

| Figure | relock_ss (14 edges) | relock2_ss (77 edges) |
|---|---|---|
| ib below its settled level | 143.23 mV | 3.57 mV |
| Coarse code | 11000 | 11000 |
| Decision error from the integrators | -8.560 % | +1.559 % |
| Comparator 4 turns between (%) | +12.89, +13.28 | +1.95, +2.34 |
| relock_err_pct | 5.800 | 1.005 |
| err_pct, seed 1 only | 15.475 | 5.421 |

At tt the same run (relock2_tt) started with ib 0.1 mV low, read 11000 and gave relock_err_pct
1.807, a decision error of +1.672 % from the integrators and err_pct 5.395 (seed 1 only). Its bias
run stopped on a time step too small at a reference edge 86 ns after the return at 20 ps, at either
charge tolerance, and ran to its end at 10 ps, which the bench now does by itself.

## CPU

CPU of the runs by part (s). The machine was shared, and CI's runs of the bench before this change
took 800, 742 and 908 s at tt, ss and ff, so compare parts within one column rather than with CI.

| Part | tt1 | ss1 | ff1 | tt | ss | ff |
|---|---|---|---|---|---|---|
| replicas | 84.9 | 78.4 | 114.1 | 81.3 | 76.0 | 108.7 |
| precharge | 18.2 | 24.3 | 14.2 | 16.7 | 23.1 | 12.5 |
| fine | 67.9 | 54.7 | 70.6 | 60.1 | 76.1 | 72.7 |
| mainring | 24.7 | 26.3 | 30.1 | 62.4 | 91.9 | 45.0 |
| bias | 8.8 | 8.1 | 8.6 | 7.3 | 7.3 | 7.4 |
| case | 184.4 | 223.4 | 297.3 | 175.9 | 165.8 | 207.1 |
| turn | | | | 9.3 | 8.4 | 11.2 |
| cpu_s | 389.0 | 415.2 | 534.9 | 413.1 | 448.7 | 464.7 |

The case's conversion has the same deck as the conversion it replaces, and the turning point adds
about 10 s. The rest of the growth comes from the composition. A decision error of 6.6 to 26.6 %
puts more codes in play, so more fine bands are swept and more main-ring pairs run (mainring 62 s
against 25 s at tt, 92 against 26 at ss). That part shrinks again once the comparator's error
does. No other saving was looked for.

## Not covered

* The fine conversion of the case is composed, not run on transistors.
* Comparators 1, 2, 3 and 5 are not run alone in the bench, so their own errors enter only through
  their answers in the case's conversion. bench/comparator.py runs all five over 30 seeds outside CI.
* The relock ran on seed 1 only, with one stop length, at tt and ss. It was not run at ff.
* Only seeds 1 and 2 were run.
