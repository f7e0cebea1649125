# Loop: time step collapse and a dead pump bias

## What failed

Three things stopped the first closed-loop runs.

* At a 5 ps maximum step the transistor ring stopped with "timestep too small" a few nanoseconds
  after it started, and so did the loop deck at a reference edge ("trouble with node ref").
* The mixed deck, with behavioural oscillator and buffers, found no operating point (NaN on every
  node) as long as the behavioural buffers were B sources that multiplied two node voltages.
* Started with `uic` to avoid that operating point, the loop moved vctl the wrong way. The pump's
  bias cell had not started from all-zero nodes, so only leakage reached the filter.

## Cause

The default charge tolerance lets the step grow until the kit models' integration goes unstable, and
nodes tied only by device capacitance make the matrix singular. The product of two node voltages in
a B source with zero gate voltages gave the operating point no solution. The cpbias start-up was
never meant to run from all nodes at zero.

## Fix

The loop decks set `.option method=trap chgtol=1e-17 klu rshunt=1e12`, the settings the detector
bench found, and run at a 5 ps maximum step, which agrees with 2 ps within 0.1 % on the ring's
frequency and 0.2 ps on the divider's edge. The behavioural buffers are plain voltage-controlled
sources with the gate held open, since the gate does not move in the settling run. The runs start
from a computed operating point, never `uic`, so the pump bias is up before the ring starts.
