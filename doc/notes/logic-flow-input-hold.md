# logic: hold repair gave up on the register inputs

## What failed

The first flow run stopped in clock tree synthesis with RSZ-0060 (maximum buffer count) after
inserting 288 hold buffers, with a hold slack of -47 ps left on the register data inputs.

## Cause

The SDC gave the register port and win a minimum input delay of 0 ps. Against a propagated clock
tree of about 120 ps, every such input needed the whole tree latency in buffers.

## Fix

These inputs are launched by flip-flops on the reference outside the block, so the minimum input
delay is now 300 ps. The flow then finishes with positive hold slack at both corners.
