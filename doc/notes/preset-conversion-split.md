# Preset bench: one conversion deck a replica costs as much as the whole converter

The conversion is the largest part of the preset bench. We looked at splitting it into five decks,
each with one replica ring, its window counter, its two integrators and its comparator, plus the
shared timer and ladder. The idea was that the five rings run at their own phases, so their edges
would set the time step for all 1800 devices, and a deck with one ring would take longer steps.

## What was measured

Scratch runs at tt without mismatch, trap, 3 ps maximum step, the bench's options, on a machine with
a load of about 10:

| Deck | Devices | Simulated | Time points | Newton iterations | CPU |
|---|---|---|---|---|---|
| Full conversion (ratio 12, band 5) | 1784 | 21.6 ns | 7402 | 28852 | 311 s |
| Level 3 alone (its ring, counter, integrators, comparator, the timer, ladder and level switches) | about 470 | 21.6 ns | 7308 | 24145 | 69 s |
| Five replica rings on the ladder | 530 | 6 ns | 2215 | 8025 | 22 s |
| One replica ring on the ladder | 110 | 6 ns | 2052 | 6430 | 3.3 s |

The 3 ps maximum step binds almost everywhere (21.6 ns / 3 ps = 7200 points), so one ring takes as
many steps as five. Five single-level decks would cost about 5 x 69 = 345 s against 311 s for the
full deck, before the loads of the other four levels on the timer's outputs and the ladder taps
are added back, which the split decks would need to see the same nodes. A larger step does not
help either: the one-ring deck stopped on "timestep too small" at 6 ps (1.2 ns) and at 10 ps
(0.94 ns).

## Decision

The bench keeps the full conversion deck, at the ratio and seed with the least margin, so no
separate full-deck check is needed. The savings were taken elsewhere (preset-cpu.md).
