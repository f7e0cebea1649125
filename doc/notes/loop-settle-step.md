# Loop: the settling run's cost is set by its maximum step

## What failed

The settling run of the loop bench cost about 50 s of CPU a reference cycle at tt, so it was cut to
30 cycles, and the loop needs about 80 from the preset. The behavioural ring drove all eight phases
at 3.75 GHz into the behavioural divider and output buffers, and the detector (284 devices) and
precharge stage (146) were far over their device budgets.

## Cause

Two things, found on scratch runs at tt from band 6 at 0.375 V (the preset of the last signoff run):

* The step never grows past its maximum. Of about 900 time points a reference cycle, 800 are the
  5 ps maximum step and only 100 to 150 sit at the reference and feedback edges. Trap at a 10 ps
  or larger maximum step stops with "timestep too small" in the watchdog's ring (node `r0`), and at
  20 ps also in a plain inverter driven by the reference, whatever the charge tolerance, `xmu` or
  Newton iteration limit. Gear at 10 ps runs and agrees with trap at 5 ps within 0.5 ps on every
  edge, but it takes more small steps at the edges and costs about as much.
* Each Newton iteration loads every device, about 12 us a device at 2.65 iterations a point, so the
  cost follows the device count.

## Fix

The oscillator and divider are one behavioural block (`oscdiv` in bench/decks/settle.sp) that counts
ring cycles in feedback periods and emits `fb` only, and the output buffers, which the ring alone
drives, are out of the settling run; the fit runs the ring with its divider and output buffers on
transistors, so their load is in the fitted curve, and the lock run holds them on transistors. The
detector, output buffers and precharge stage were redesigned to 120, 114 and 63 devices. Together
they cut the settling run from 14.2 to 9.9 s of CPU a reference cycle (26-cycle runs, tt). The
maximum step stays at 5 ps with trap.

The 5 ps step was later traced to the feedback source and to unloaded nets, and lifted to 20 ps
(loop-settle-event-oscillator.md).
