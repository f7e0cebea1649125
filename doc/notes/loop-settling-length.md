# Loop: the settling run ends before the loop has settled

## What failed

At tt the preset deck picked band 6 and the ladder midpoint that left the ring 5.1 % fast
(3.92 GHz at 0.375 V). From there the loop needs about 240 ns to bring the edge error inside 25 ps:
the phase error swings to about -1 ns while vz moves 26 mV on C1. The behavioural loop with the
fitted ring (Kvco 1.70 f/V), the logic's pump code 7 and the measured unit current of 3.03 uA gave
36 ps over the last 20 reference cycles of an 80-cycle run, and reached the limit only after about
100 cycles. The settling run of the loop bench was cut to 30 cycles to fit its CPU time, so
lock_typical is not met.

## Cause

The preset error at tt (5 to 7.6 %) is mostly the midpoint choice between ladder levels that sit
about 9 % apart in frequency on this ring, whose gain is 1.7 to 1.9 f/V against the plan's 0.7 to
1.2. The settling run itself costs about 20 s of CPU a reference cycle, because the detector (284
devices) and the precharge stage (146) are far over the plan's device budget.

## Fix

Bring the detector and the precharge stage down to the device budget, so that a settling run of
100 cycles fits in the bench's time, and narrow the ladder's level spacing to the ring's gain so
that the preset error falls toward the plan's 2.5 % share.

The detector and the precharge stage now hold 120 and 63 devices, and the settling run's oscillator
and divider are one fitted block that emits only `fb` (loop-settle-step.md). The settling run is
90 reference cycles. In `signoff sim signoff/pll.toml loop --corner tt` (schematic) the preset left
the ring 4.97 % fast in band 6, the edge error swung to about -960 ps, came inside 25 ps after
237 ns, and the worst error over the last 20 cycles was 8.99 ps, so lock_typical is met at tt. The
ladder spacing is unchanged, so the preset error, and with it the settling length, is still set by
the midpoint choice.
