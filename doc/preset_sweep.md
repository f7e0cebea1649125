# Preset error over the mismatch seeds

The preset bench composes each ratio's preset from transistor runs: the five replicas of a seed in
every band at their coarse levels and, in the bands the search ends in, at their fine levels; the
seed's precharge stage run to v1 and v5 from both ends of the control range; and the seed's main
ring run where the precharge leaves the filter. A replica within the decision allowance (1.5 %) of
the target may read either way, so each ratio keeps every tap that such a reading leads to, and the
worst of them counts. One coarse conversion on transistors, at the seed and ratio with the largest
error, checks the comparators' decision error against that allowance.

CI runs seeds 1 and 2. The table below is the full sweep of eight seeds, from
`PRESET_SEEDS=1,2,3,4,5,6,7,8 python3 bench/preset.py` (the bench of `make sweep-preset`, run
outside signoff so that its one-hour time-out does not apply), schematic, before any trim.

## tt (0.70 V, 25 C)

Worst error of each ratio over its composed taps and both precharge directions, in percent of
N x 250 MHz.

| Seed | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| 1 | -5.50 | -2.69 | -2.12 | -6.52 | -4.77 | -0.23 | -1.92 | -3.38 |
| 2 | +5.13 | +4.73 | +4.23 | +2.80 | +1.40 | -4.01 | +5.02 | +2.79 |
| 3 | -3.86 | +4.95 | -0.51 | +3.02 | -3.15 | +1.79 | +5.18 | +2.92 |
| 4 | -0.27 | +3.74 | +3.26 | +4.45 | +3.48 | +0.66 | +3.97 | -3.00 |
| 5 | +6.00 | -0.99 | -0.76 | -0.09 | +4.73 | +1.84 | -0.38 | -2.08 |
| 6 | +5.13 | +4.52 | -0.98 | +5.33 | +9.72 | +1.28 | +4.90 | -2.28 |
| 7 | -3.86 | +4.91 | -0.55 | -1.07 | -3.22 | -4.08 | -0.24 | -1.88 |
| 8 | -5.77 | -3.32 | -2.45 | -2.45 | -5.11 | -0.89 | +3.13 | -3.76 |

The worst is 9.72 % (seed 6, ratio 12), under the 10 % limit but well over the 5 % that the loop's
settling asks of the preset. The converter run at that seed and ratio read 10000, 0.62 % from its
own replica frequencies, with a 168.5 mV target swing and its windows within 0.034 cycles of N.
The bench took 3050 s of CPU.

## ss (0.665 V, 125 C)

| Seed | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| 1 | +2.60 | -4.63 | +0.19 | +0.38 | -3.83 | +0.89 | +2.69 | -4.28 |
| 2 | +4.88 | +4.57 | -2.62 | +6.01 | +5.18 | +1.98 | +3.66 | +4.89 |
| 3 | +3.66 | -3.68 | +1.24 | +1.19 | -3.10 | +1.95 | +3.59 | +0.85 |
| 4 | +2.45 | -0.61 | +0.13 | -0.06 | -0.11 | +0.87 | +2.48 | -0.33 |
| 5 | +3.43 | -3.89 | +6.19 | -3.48 | -3.13 | +6.61 | +3.44 | -3.49 |
| 6 | +4.40 | -3.95 | +5.82 | +5.55 | -3.27 | +6.24 | +3.20 | +0.49 |
| 7 | -3.35 | -3.51 | +1.92 | +1.61 | -2.78 | -3.04 | +3.89 | +1.10 |
| 8 | -4.34 | -4.95 | -0.64 | -0.27 | -4.24 | +0.24 | -2.50 | -0.44 |

The worst is 6.61 % (seed 5, ratio 13), and 7 of the 64 presets are over 5 %. The converter run at
that seed and ratio read 10000, 0.34 % from its replica frequencies, with a 99.3 mV target swing and
its windows within 0.044 cycles of N. The bench took 3290 s of CPU.

## What these runs left out

Both sweeps ran the band search with the rule that takes the next faster band for a target in a
band's top interval, and without its mirror for the bottom interval, which came later. A 1 MOhm
keeper on the ring cells' band plates was added while they ran, so their later decks have it and
their earlier ones do not. It couples under 0.1 % of a plate's capacitor onto the ring, well below
the figures here. No sweep was run at ff.

## What sets the error

Eleven of the 64 presets at tt are over 5 %, and seven at ss. Quantization is no longer what sets
the error. At seed 6 the replica at v1 in band 6 runs 2.87 GHz where seeds 1 to 8 spread from 2.87
to 3.11 GHz, and the main ring there runs about 5 % faster than that replica at the same control
voltage. The spread is largest at the lowest level, where the control device runs near threshold and
its threshold offset moves the current most. At ratio 12 the replica at m12 reads 1.2 % above the
target, inside the allowance, so the upper quarter tap t1 is kept as a possible outcome, and there
the main ring is 9.7 % fast.

Halving these errors needs the replicas and the main ring to match better, which means larger bias
devices in vco_bias and the cells' skip headers.
