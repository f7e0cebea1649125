# model: the filter model woke late for the precharge

## What failed

With the replicas 8 % fast at tt, a retarget from 8 to 9 started the ring 8.0 % slow in one run
and 6.9 % slow in another, on the same band and tap (hand runs of tb/lock_tb.sv on the tt fit,
model). In the first, the precharge stage found vz 0.1 mV above the tap and drove it down, and vz
ended 8.4 mV below it, where the stage's 50 ps poll allows about 0.5 mV.

## Cause

cp_lf_model brings vctl and vz up to date only in its stepping loop, which waits 25 ps while a
current flows or the filter relaxes, and 1 ns once everything rests, as it does while the ring is
stopped for the conversions. When the precharge current began, the loop was part way through a 1 ns
wait, so vz stood still for up to 1 ns while about 9.5 mV/ns flowed into the filter, and the
precharge stage, which stops on vz, ran on. How far it ran depended on where the wait happened to
be, so the start error moved by up to about 3 % from one retarget to the next.

## Fix

The 1 ns wait now ends at once on any change of the pump, boost or precharge inputs, after which
the loop steps at 25 ps. Both runs then start the ring 6.9 % slow, the precharge ends within 0.65
mV of its tap, and the starts of one ratio differ by under 0.2 % over the retargets of the sweep.
