# Lock time after a retarget

## What failed

The model bench at tt (schematic ring and pump, Python loop model, run of `signoff sim ... model
--corner tt`) gives a worst lock of 524 ns against the specification's 600 ns, with little margin and
well above the stretch goal of 300 ns. The slowest case is N = 12 in band 5 with R and C at 1.2 and
the ring preset 10 % fast.

## Cause

Most of it is the filter's own tail. Once the frequency error is gone, the phase error decays with
the zero's time constant R C1 (80 ns nominal, 115 ns at R and C of 1.2). From the 2 ns of phase error
that a 10 % preset builds in the first cycles it takes about 3.7 time constants to fall inside
W = 50 ps, so the pump code hardly moves the settling time. The sequencer adds more than the plan
assumed, since the conversion takes 7 reference cycles and precharge is seen through a two-cycle
synchroniser on done, 88 ns in all at tt.

## Fix

None yet. The model keeps the preset error at the 10 % that the specification allows and the filter
as planned. Lock time falls with a smaller preset error than that, or with a faster filter zero,
which would mean planning the loop again.
