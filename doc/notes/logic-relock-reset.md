# logic: loss of lock kept the gate open after reset

## What failed

relock_en reset to 0. Until the first CTRL write, a loss of lock moved the logic to its unlocked
state with the gate open, so the tile kept running on a clock that was no longer locked. With CTRL
as reset, a 700 ps reference step after the first lock (case lol_relock) set lol but left the gate
open and the ring running.

## Cause

The reset value chose the setting that keeps the clock running, while the gate is meant to be open
only on a locked clock.

## Fix

relock_en now resets to 1, so a loss of lock closes the gate and retargets unless the first CTRL
write clears it. doc/logic.md states the rule. lol_relock checks the reset value through the
register port and the retarget after lol. lol_hold checks that with relock_en clear the gate stays
open and the ring runs until lock comes back. On the logic before the fix, lol_relock failed 3
checks. Both cases pass on the fixed logic.
