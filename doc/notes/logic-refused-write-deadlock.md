# logic: a refused write left the loop stopped

## What failed

With the ring and replicas 30 % slow, a write of ratio 15 during calibration was refused, since
ratio 15 fails its band search. The logic then stayed in its idle state for good, with the ring off
and busy low. A write of ratio 5 while the loop was frozen by a 200 ns outage, in lock at ratio 12,
ended the same way.

## Cause

At the end of calibration, and when an outage ended, the logic went to idle and queued the CTRL
ratio as a write, but only if no write was pending already. A pending write that was then refused
left nothing queued, and idle only leaves on a write.

## Fix

Both paths now go to a start state that acquires the ratio held in CTRL, and a write kept pending is
served on its first cycle. A valid one replaces the target as in any retarget. A refused one sets
range_err, and the acquisition of the CTRL ratio goes on. Idle is reached only when the CTRL ratio's
own band search failed, and range_err is set then.

The cases refused_calibration and refused_frozen cover both. Run on the logic before the fix (the
current testbench and models in a scratch copy, `python3 bench/logic.py`), each failed 3 checks,
with no lock and the ring stopped. Both pass on the fixed logic.
