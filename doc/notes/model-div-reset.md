# model: divider with no reset edge

## What failed

The first phase-step runs of tb/step_tb.sv gave no feedback edge at all.

## Cause

div_model cleared its count only on a rising edge of rst. The step testbench drives rst from
!ring_en, which is high from time zero, so no edge ever came and the count stayed unknown. In the
logic's testbenches div_rst starts unknown and the reset makes the edge, which hid the fault.

## Fix

div_model starts with its count and output at zero. The step runs then give their edges, and
tests/test_rnloop.py covers them.
