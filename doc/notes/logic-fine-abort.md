# logic: fdc_fine after an abandoned fine conversion

## Hazard

A write during the fine conversion sends the logic to STOP on the same edge that drops fdc_en, and
STOP goes on to the coarse conversion on the next edge. Clearing fdc_fine on entry to STOP would
move it on the edge that drops fdc_en, and clearing it in STOP's body would move it on the edge
that raises fdc_en again. The converter allows neither, because its levels may only move while en
is low. Every other conversion leaves through EVAL, where the converter is already off.

## Design

fdc_fine is cleared in STOP's body and in FROZEN's, never on the edge that enters them. When STOP
finds fdc_fine still high it stays one more cycle, so an abandoned fine conversion costs one
reference cycle and a normal retarget none. tb/pll_tb.sv checks on every change of fdc_fine that
fdc_en is low and did not change in the same time step. The cases write_fine and lor_fine cut a fine
conversion with a write and with an outage, and both pass (`python3 bench/logic.py`, model).
