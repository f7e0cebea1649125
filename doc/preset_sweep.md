# Preset error over the mismatch seeds

These sweeps ran on the converter before its comparators stored their offset at their gates
(doc/notes/fcmp-offset-storage.md) and on the preset bench before its comparator case
(doc/notes/preset-comparator-case.md), and have not been made again. The bench then composed each
ratio's preset from transistor runs: the five replicas of a seed in every band at their coarse
levels and, in the bands the search ends in, at their fine levels; the seed's precharge stage run
to v1 and v5 from both ends of the control range; and the seed's main ring run where the precharge
leaves the filter. A replica within the decision allowance (1.5 %, or the conversion's measured
decision error if that was larger) of the target could read either way, so each ratio kept every tap
that such a reading leads to, and the worst of them counted. One coarse conversion on transistors,
at the seed and ratio with the largest error, measured the integrators' decision error against that
allowance.

CI runs seeds 1 and 2. The tables below are full sweeps of eight seeds, from
`PRESET_SEEDS=1,2,3,4,5,6,7,8 python3 bench/preset.py`, run outside signoff on the schematic. This is
the bench of `make sweep-preset` with one conversion, at the seed and ratio with the least margin,
instead of one at every seed and ratio (see below).

## tt (0.70 V, 25 C)

Worst error of each ratio over its composed taps and both precharge directions, in percent of
N x 250 MHz. Run at commit 35b4b09, with fwin's stack ties, the vco_bias tail resistor and pre's dx
tie in the cells.

| Seed | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| 1 | -5.08 | -0.36 | -1.83 | -6.31 | -4.37 | -7.23 | -1.40 | -2.90 |
| 2 | +5.56 | +4.99 | +4.53 | -0.88 | +1.87 | +2.00 | +5.58 | +3.30 |
| 3 | -3.42 | -2.38 | -0.27 | +3.26 | -2.73 | +2.29 | +0.40 | -1.37 |
| 4 | +0.24 | +4.01 | -1.40 | +4.92 | -3.88 | +1.15 | +4.52 | -2.50 |
| 5 | -3.74 | +0.74 | -0.47 | +0.57 | -3.07 | +1.95 | +0.37 | -1.59 |
| 6 | -3.92 | +4.82 | -0.75 | +3.04 | -3.26 | +2.00 | +5.44 | -1.82 |
| 7 | -3.51 | -6.06 | -0.31 | -4.94 | -2.83 | -1.81 | +0.41 | -1.40 |
| 8 | -5.36 | -3.76 | -2.16 | -6.51 | -4.70 | -3.19 | +3.65 | -3.29 |

The worst is 7.23 % (seed 1, ratio 13, band 5, tap t4, from either end), under the 10 % limit, and
9 of the 64 presets are over 5 %. There replica 4 runs 0.77 % below the 3.25 GHz target, inside the
allowance, so the coarse code may bracket the target below v4 as well as above it. Below it, the
replica at m34 is 1.28 % slow, also inside the allowance, so the lower quarter tap t4 stays in, and
the main ring there runs 7.23 % slow. The conversion at that seed and ratio read 11110, with a
decision error of +1.555 %, a 164.2 mV target swing and its windows within 0.026 cycles of N. The
allowance for the whole sweep is therefore 1.56 %. The run took 1218 s of CPU: coarse replica
sweeps 444 s, fine sweeps 253 s, main ring 131 s, precharge 91 s, integrator bias 12 s and the
conversion 288 s.

The sweep recorded before this one (9.72 % at seed 6, ratio 12) ran before the second conversion's
bottom-interval rule, the ring bias's tail resistor, pre's dx tie and fwin's stack ties, and
with the old band holds, so the two tables do not compare seed by seed.

## ss (0.665 V, 125 C)

This table is the earlier sweep and has not been run again with the present cells and bench.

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

## ff (0.735 V, -40 C), a conversion at every seed and ratio

This is `make sweep-preset CORNER=ff` (PRESET_SEEDS and PRESET_CONVERSIONS=all), run as one process a
seed outside signoff, with signoff's header and start-up, on the cells with junction geometry and
the preset bench of 6676f40 (before its ring decks moved to a charge tolerance of 1e-15). Seeds 7 and
8 were not run, and no tt or ss sweep was made on these cells.

| Seed | err_pct | Worst preset | Decision errors of the coarse conversions (%) | wrong_decisions | CPU (s) |
|---|---|---|---|---|---|
| 1 | stopped | the bias run found no operating point ("timestep too small") | | | |
| 2 | 7.503 | ratio 15, band 4, tap t3, precharged down, -7.50 % | +1.40 to +1.46 | 1 | 5833 |
| 3 | 6.133 | | -1.41 to +0.71 | 0 | 5878 |
| 4 | stopped | the bias run found no operating point, as seed 1 | | | |
| 5 | 6.490 | | -2.73 to +2.35 | 0 | 6102 |
| 6 | 5.976 | | -0.44 to +2.05 | 0 | 6055 |

Every seed that ran holds the 10 % row, and the worst is 7.50 % at seed 2. Seed 2 gave one decision
that the composed search did not expect, and seeds 5 and 6 decision errors of up to 2.73 % against
the 1.5 % allowance, so the allowance is wider at ff than the CI seeds show. Seeds 1 and 4 stopped on
the bias run, whose operating point at a 1 TOhm shunt fails on ftime's stacked nodes with the
junction geometry (doc/notes/preset-ff-bias-junctions.md). CI's preset bench at ff ran seeds 1 and 2
to their end in the same session, so the failure depends on the run's start and is not understood
yet. The four seeds took 6.6 hours of CPU.

## What these runs left out

`make sweep-preset` also sets `PRESET_CONVERSIONS=all`, which runs a conversion at every seed and
ratio. That is 64 conversions of about five minutes of CPU each at tt, so it was not run, and the
sweeps above each check the decision error at one seed and ratio only. It also runs through
`signoff sim`, whose 30-minute limit for the bench it would exceed. No sweep was run at ff, and the
ss sweep was not repeated.

## What sets the error

Nine of the 64 presets at tt are over 5 %, and seven at ss in the earlier sweep. Quantization is no
longer what sets the error. The replicas and the main ring of one seed do not run at the same
frequency at the same control voltage, and a replica close to the target may read either way
within the allowance, which keeps the quarter tap on the wrong side as a possible outcome. At tt,
seed 1, ratio 13, both happen at once: in band 5, replica 4 at v4 and replica 3 at m34 sit within
the allowance of 3.25 GHz, and at t4 the main ring runs 7.2 % slow. The spread is largest at the lowest levels, where
the control device runs near threshold and its threshold offset moves the current most.

Halving these errors needs the replicas and the main ring to match better, which means larger bias
devices in vco_bias and the cells' skip headers.
