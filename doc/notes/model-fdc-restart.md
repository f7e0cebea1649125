# model: a conversion started while an aborted one still waits

## What failed

In the lock sweep with the replicas 8 % fast at tt, the retarget that a second write abandons (8 to
15, abandoned for 9 in the fine conversion of 15) started the ring 15.0 % slow on tap 3, while
every plain retarget to 9 started it 6.7 to 6.9 % slow on tap 5 (hand runs of tb/lock_tb.sv on the
tt fit of bench model, model). The coarse conversion for 9 read 00011, which was the answer of the
coarse conversion for 15 in band 6, where 00111 was due in band 3.

## Cause

fdc_model converted in one `always @(posedge en)` block that waited out the conversion time inside
its body. The fine conversion of 15 was cut short after 12 ns, and the coarse conversion for 9
began 8 ns later, while that block still waited. The block never saw the second rising edge, and
when it woke the abandoned conversion was, rightly, dropped, so no answer came for 9 and the logic
read the last one. The real converter starts afresh on every rising edge of en.

## Fix

Each rising edge of en now forks its own conversion thread (an automatic task) and the serial
number still drops any conversion whose en fell before its end. The abandoned retarget then starts
the ring 6.9 % slow on tap 5, as the plain ones do. The logic bench's case write_fine cuts a fine
conversion in the same way, so it ran on the stale answer too before this fix.
