# Preset bench CPU on the scaled ring

## What failed

On the scaled ring the preset bench took 804 s of CPU at tt and 562 s at ss (b6ab6ae, runs p2) and
1234 s at ff (9bad958, run p3), against 478, 457 and 608 s in the CI of a6ea24a. At ff that is over
the 20 minutes a bench may take at a corner. Its parts that run no ring (bias, precharge) took 1.1 to
1.15 times their CI figures, so the machine's load explains only that much. The ring bench and the
noise bench grew far less (79 against 62 s at tt, 186 against 150 s). The loop bench at tt, whose
decks hold the ring as well, took 999 s against 533 s (run lp3 on 2797d5d), and the detector-and-pump
bench at ss 313 s against 195 s (run pf3).

## Cause

The ring decks of the preset bench run trap at a fixed largest step (2.5 ps at ff, 3 ps elsewhere),
and ngspice cuts the step where the charge changes fastest. The ring bench already runs at about 88
points a period, under that limit. A paired run of the preset bench's replica sweep at ff (five
replicas and the ladder, 16.2 ns), both decks at once on the same machine, gave:

| Deck | CPU (s) | Time points |
|---|---|---|
| cells of a6ea24a (CI deck) | 108.8 | 6921 |
| scaled ring (run p3 deck) | 191.3 | 9445 |
| scaled ring with the bank devices taken out | 206.4 | not counted |

The bank is not the cost, since the deck without it is slower still (its ring runs faster). The
scaled ring needs 36 % more time points and more work at each.

## What we did

The ring decks of the preset bench now run at a charge tolerance of 1e-15, where the maximum step
sets the step, which took about 30 % off the bench at tt and ff with every figure within 0.1 %
(doc/notes/preset-charge-tolerance.md).
