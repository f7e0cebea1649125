# fdc: a conversion is too costly to run at every ratio and seed

## What failed

The preset bench was planned with one transistor conversion for every ratio and mismatch seed at
each corner. A conversion deck holds fdc with its ladder, about 1700 devices, and runs 21 ns at a
3 ps maximum step. One conversion took near 12 minutes of CPU at tt, so sixteen of them cannot fit
in the 20 minutes that a bench may take at a corner.

## Cause

The five replicas and their windows are most of the deck: each replica is a full copy of the ring
(101 devices with its loads) and each window a copy of the divider with two flops (148 devices).
Every device is evaluated at every step whether it switches or not, and a step above 3 ps stalls
the models on a clock edge ("timestep too small"), even with a tight charge tolerance.

## Fix

The bench composes its figure instead. At each seed it measures the five replicas in every band
in one run and the main ring at every (band, control voltage) pair that a preset can reach, and it
precharges the filter to every tap in use. A conversion is then simulated at the ratio and seed with
the least margin, and its measured decision error widens the set of codes that the composition
allows at every ratio: a level within that error of the target may read either way, and the worst
resulting tap counts. The conversion's own code must be one of those allowed.

Setting `PRESET_CONVERSIONS=all` runs a conversion at every ratio and seed instead, for a sweep
outside CI, and `PRESET_SEEDS` sets the seed list (empty for no mismatch).

Even so the bench took 1482 s of CPU at tt with seeds 1 and 2 on a fully loaded machine, of which the
conversion was about 12 minutes and the two replica runs about 4 minutes each, and 938 s at ss with
seed 1 alone. The row is over its 20 minutes a corner with two seeds.
