# Lock time after a retarget

## Design

A retarget costs the sequencer's fixed cycles (gate close, the coarse and fine conversions, the
precharge and its synchroniser), about 24 reference cycles or 96 ns, and then the settling of the
loop from wherever the preset left the ring. The preset row lets the ring start up to 10 % off its
target, which builds about 2 ns of phase error before the frequency is corrected, and with the
filter's zero at R C1 (80 ns at tt, 115 ns with R and C at 1.2) the loop alone needs 300 to 450 ns
to bring that inside W. So the logic boosts the loop from the ring's start: the pump runs at four
times its code (at most 31) and a second path halves R, which doubles the bandwidth at the same
damping. The boost ends on the first reference edge that sees 16 clean comparisons in a row, from
16 cycles after the release and at 64 at the latest (doc/notes/logic-boost-clean-end.md), and lock
is counted over 16 clean comparisons after it.

bench model judges lock_time in the real-number models around rtl/pll_ctrl.sv (tb/lock_tb.sv), over
every ordered pair of ratios and a retarget abandoned in its fine conversion. The replicas are set
off the main ring by the smallest offset, searched to 0.1 %, at which the worst start of a scan over
all those retargets is at least 10.1 % slow, and again for 10.1 % fast. The sweep at each offset
prints every retarget's start and lock time, and the bench stops if the sweep's worst start falls
short of 10 %.

## What failed

With the first cut of the boost (a fixed 48 cycles), CODE_TABLE = 32'h7677_7876 and the band
search's first probe rule, the replicas at the preset's limit gave these worst retargets in the hand
runs `python3 bench/model.py --corner NAME` (model):

| Corner | Replicas | lock_ns | Slowest retarget |
|---|---|---|---|
| tt | +8.38 % and -7.38 % | 394 | 8 to 14, start -9.47 % |
| ss | +9.09 % and -7.50 % | 614 | 15 to 11, start -9.14 % |
| ff | +7.97 % and -7.03 % | 362 | 12 to 8, start -10.40 % |

At ss every retarget to 11 took 598 to 614 ns. With the replicas 9 % fast, the calibration found
2.75 GHz between V1 and V2 of band 6, probed band 5 and stored it, since band 5 brackets the target
between V4 and V5 on the replicas. The main ring, 9 % slower, reaches 2.75 GHz in band 5 only at
0.51 V, where its gain is 2.0 GHz/V against 3.6 to 4.0 GHz/V at mid-range, so after the boost the
loop settled at about half its bandwidth. The boost's length hardly mattered (602 to 614 ns for 32
to 56 cycles). While the ring sweep stopped at 0.50 V (doc/notes/model-ring-sweep.md) the model held
band 5 at 2.7255 GHz above it, and that retarget never locked.

Two changes met the row on that logic: ratio 11's code from 7 to 10, which brought its retargets at
ss to 542 ns, and then a fixed boost of 64 cycles, chosen from a scan of 44 to 72 cycles, which gave
430, 454 and 426 ns at tt, ss and ff (Icarus runs of tb/lock_tb.sv on the hand runs' fits, model).
They were overtaken by two changes to the logic: the boost now ends on a clean run, and a probed
band is kept only where its own bracket lies away from its far end
(doc/notes/logic-probe-direction.md), so at ss ratio 11 stays in band 6. BOOST_CYCLES no longer
exists, and ratio 11 keeps code 7.

The new probe rule moves operating points, and with CODE_TABLE = 32'h7677_7876 the smallest phase
margin at ss fell to 49.25 degrees (ratio 8 in band 4 at 0.397 V, R and C at 0.8). The table was
chosen again over the three corners (doc/notes/model-code-table.md).

## Results

The runs below are `signoff sim signoff/pll.toml model` on the logic with the clean-run end of the
boost, CODE_TABLE = 32'h7677_7667 and the pump and filter of doc/notes/cp-boost-bank.md and
doc/notes/lf-boost-path.md (model).

| Corner | Replicas | Starts in the sweep | lock_ns | Slowest retarget | Design calculator | CPU |
|---|---|---|---|---|---|---|
| tt | +8.44 % and -7.31 % | -10.16 to +11.02 % | 422 | 8 to 14, start -9.54 % | 420 ns | 311 s |
| ss | +9.09 % and -7.50 % | -10.16 to +10.66 % | 406 | 14 to 11, start -8.56 % | 416 ns | 347 s |
| ff | +7.97 % and -7.03 % | -10.46 to +10.27 % | 370 | 8 to 12, start -6.42 % | 428 ns | 330 s |

The row holds with 178 ns to spare at tt. The slowest retargets at ss go to ratios 11 and 14, which
the replicas 9 % fast leave near the top of band 6 (ratio 14 on tap t6, locking at 0.46 V on a
lower gain). Before the pump's boost bank got its own switches (doc/notes/cp-boost-bank.md) the
retargets to 14 took up to 514 ns. Code 8 instead of 6 for ratio 14, in the table 32'h7877_7876,
brought them to 414 ns in a run on the fits of that time, but narrows that ratio's margin to
bw_high (12.3 MHz at tt), and the table is chosen on the bandwidth and margin rows, so it was not
taken.

The length of the boost now follows the loop, and its limits are the logic's. A scan of BOOST_MAX in
Icarus runs of tb/lock_tb.sv on the fits made before the pump and filter changed (ns, model), against
the design calculator on the same fits with each code's pump current from the run's sweep:

| BOOST_MAX | tt | ss | ff | calculator tt | calculator ss | calculator ff |
|---|---|---|---|---|---|---|
| 32 | 486 | 446 | 314 | 496 | 472 | 516 |
| 48 | 386 | 550 | 358 | 376 | 384 | 444 |
| 64 | 422 | 502 | 370 | 432 | 424 | 436 |
| 80 | 438 | 502 | 370 | 432 | 424 | 440 |

The calculator (model/loop.py: a start 10 % off in the band that ideal replicas pick, over the four
R/C spreads) has the real-number loop's shape at tt, where both are lowest at 48. At ss the real-number
loop's worst case comes from the band that offset replicas choose, which the calculator does not
model, and at ff from the corner's own R and C at 0.8, while the calculator's worst case there has R
and C at 1.2. At 64, the logic's value, the two agreed within 80 ns at every corner, and in the
runs above within 60 ns.
