# Ring noise: the ring six times wider

## What failed

The noise bench at tt estimated 7.39 ps of random jitter from 100 kHz to 125 MHz at 3.75 GHz
(CI of a6ea24a), against the specification's 5 ps and the stretch of 4 ps. The ring's own devices
gave 6.06 ps and its bias and control path 4.03 ps. The ring drew 0.21 mW at 3.75 GHz.

## Cause

The ring was sized for speed at the least current. Phase noise of a ring falls about as 1/P at a
given frequency, so with a 13 mW budget the ring had room to trade current for noise.

## Fix

Every device of vco_cell and vco_bias got six times its fins, and the fixed load and the bank grew
with them, so the device count stays as it was (22 in a cell, 5 in the bias). The main header is
now at 42 nm (twice the minimum) with ten times its old fins, and the control device at 84 nm with
twelve times, for flicker. The fixed load has 59 fins, against the 60 that six times the old 10
would give. The tail resistor of the bias went from 10 MOhm to 1.7 MOhm so that it still holds the
tail against six times the leakage while the ring is stopped. The bank itself became
gate capacitance at the same time (ring-bank-gate-capacitance.md).

| Device | Before | After |
|---|---|---|
| Nheadmain | 24 fins, 21 nm | 240 fins, 42 nm |
| Nheadskip, Ndiode | 16 fins, 42 nm | 96 fins, 42 nm |
| main inverters | 4 fins | 24 fins |
| skip pull-ups | 8 fins | 48 fins |
| cross-coupled pair | 2 fins | 12 fins |
| fixed load, each side and type | 10 fins, 168 nm | 59 fins, 168 nm |
| Nctl | 12 fins, 42 nm | 144 fins, 84 nm |
| Nctlen | 4 fins, 84 nm | 24 fins, 84 nm |
| Nbase | 3 fins, 336 nm | 18 fins, 336 nm |
| Noff | 2 fins | 12 fins |

The replica rings are full copies of the ring (rring), so they follow without a change.

## Results

Noise bench, `signoff sim signoff/pll.toml noise --corner tt`, schematic, on cd899a1 (run n1, fixed
load 66 fins, bank 31, 68 and 144 fins) and on the present cells (run n3, 9bad958). The jitter is an
estimate from the noise budget. Ring power is from the ring bench's power point (runs r1 and r3 at
tt).

| Figure | Before (CI of a6ea24a) | cd899a1 (n1) | Present cells (n3) |
|---|---|---|---|
| rj_ps | 7.391 | 2.400 | 2.473 |
| rj_ring_ps | 6.057 | 1.125 | 1.151 |
| rj_control_ps | 4.028 | 1.626 | 1.672 |
| rj_pump_ps | 0.512 | 0.528 | 0.545 |
| rj_resistor_ps | 1.206 | 1.253 | 1.303 |
| band, vctl, Kvco at 3.75 GHz | 6, 0.349 V, 7.06 GHz/V | 6, 0.341 V, 7.63 GHz/V | 6, 0.326 V, 8.27 GHz/V |
| free-running ring at 1 MHz (dBc/Hz) | -72.1 | -82.3 | -81.7 |
| rms kick sensitivity (rad/C) | 1.26e14 | 9.22e12 | 9.84e12 |
| ring power at 3.75 GHz (mW) | 0.206 | 1.179 | 1.136 |
| bench CPU (s) | 149.9 | 172.9 | 185.6 |

The control path fell by 2.5, as the square root of six predicts. The ring's own part fell by 5.4,
more than the power alone explains. The old kick response was not linear in the charge
(model-jitter-estimate.md), so the old figure was too high, and the new response is. Copies of the
bench in a scratch folder on cd899a1, with only the kick charge or the kick run's step changed, gave:

| Kick | Shifts (fs) | rms sensitivity (rad/C) | rj_ring_ps | rj_ps | CPU (s) |
|---|---|---|---|---|---|
| 0.1 fC, 2 ps (the bench) | -90.2 to 59.1 | 9.22e12 | 1.125 | 2.400 | 172.9 |
| 0.4 fC, 2 ps | -326.4 to 239.9 | 8.48e12 | 1.038 | 2.360 | 176.6 |
| 0.1 fC, 1 ps | -81.8 to 68.9 | 8.85e12 | 1.081 | 2.381 | 252.4 |

The shifts scale with the charge within 8 % over a factor of four, and halving the step moves the
sensitivity by 4 %. The old cells were not run again with these kicks.

The free-running figure, -81.7 dBc/Hz at 1 MHz from 3.75 GHz on 1.14 mW, is a figure of merit of
about -153 dB. The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt` on 2797d5d, run
lp3, schematic) measured 1.522 mW for the locked loop at 3.75 GHz with the converter off, against
0.586 mW in the CI of a6ea24a and the 13 mW limit. Its CPU rose from 533 to 999 s
(ring-preset-cost.md).
