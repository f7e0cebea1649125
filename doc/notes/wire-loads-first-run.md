# Wire loads doubled: first run

`make wires` ran once on 83b345f (schematic, no junction geometry yet): `signoff sim` of bench
preset, pre, ring, div, obuf, pfdcp, loop, model and noise at tt, ss and ff, each at cwire 0.15 and
0.30 fF. bench/wire_loads.py then stopped, as it must, because some runs printed no figures, so
doc/wire_loads.md was not written. The figures below are from signoff's own summary of that run.

## Runs that stopped

* At ss with 2x wire load, bench model and bench loop stopped with "the flags at 100, 105, 110, 115,
  120 ps do not bracket the threshold", and bench pfdcp with "the sweep does not bracket the
  threshold". The skews that these benches try around their first estimate of a window flag do
  not reach where the flag turns at 2x, so lock_time, bandwidth, phase margin, lock error, model
  agreement and static phase error have no 2x figure at ss. The search has to widen until it
  brackets the flag; why the estimate moves that far at 2x was not looked into.
* bench noise stopped at ff at both 1x and 2x: the ring_band4_4p deck found no operating point on
  the scaled ring. CI runs the noise bench at tt only, so no row failed there, but the bench must
  start at every corner.

## Rows that ran at both loads

| Row | Worst at 1x | Worst at 2x |
|---|---|---|
| ring_high | 4.6143 GHz at ss | 4.5935 GHz at ss |
| preset_error | 6.335 % at ff | 6.55 % at ff |
| window_margin | 9.49 % at ss | 9.29 % at ss |
| gate_pulse | 123.81 ps at ss | 124.36 ps at ss |
| div_count | 0 at 4.6574 GHz (ss) | 0 at 4.6364 GHz (ss) |
| wdog_slow | 3612.4 ps at ss | 3684.1 ps at ss |
| pre_error | 1.41 mV at ff | 1.77 mV at ff |
| pre_time | 41.92 ns at ss | 41.96 ns at ss |

Every one of these holds at 2x. The run is to be made again once the devices carry junction
geometry, since both load the same nodes.
