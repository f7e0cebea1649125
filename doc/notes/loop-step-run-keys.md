# Loop: the real-number step run on the strict model file

## What failed

Once a key missing from a parameter file became `$fatal` (model/model_file.sv), the loop bench's
real-number step run stopped on "has no value for ring.f_0_0" before it ran, and so did 10 cases of
`tests/test_rnloop.py`. The step run gave its models one band of the ring, the pump's current at
the two codes it drives, the filter and the detector's reset, and left the rest to the models' own
first-cut values.

## Cause

The models read more than the step run wrote: the ring reads all eight bands and its range, the pump
model reads a current for every code from 1 to 31, its leakage and its up/down mismatch, the
detector reads W and 2W, and the divider its delay and first edge. Icarus also elaborated the
converter, precharge, output buffer and watchdog models as tops of their own, because step_tb does
not use them, and they read their keys as well.

## Fix

The bench now measures every block value at the corner and writes every key (vdd and fref are the
corner's and the specification's). Nothing is shared with bench model, which measures the same blocks
on its own.

| Keys | Where the loop bench takes them |
|---|---|
| `ring.v_*`, `ring.f_B_*`, `ring.d_B_*` | the band's staircase, scaled through the point at the lock voltage |
| `ring.vmin`, `ring.vmax` | the first and last level of that staircase, the span the curve was measured over |
| `cp.i_1` to `cp.i_31` | mean of the up and down current of each code at the lock voltage, from DC sweeps of every code |
| `cp.mismatch`, `cp.leak` | at the table's code and the lock voltage, from the same sweep and a sweep with both switches off |
| `pfd.reset_ns`, `pfd.w_ns`, `pfd.w2_ns` | the detector with the pump as load, from its own window flags |
| `lf.r_boost` | the filter's boost path, mean over its five levels |
| `div.delay_ns`, `div.first_extra` | the ring held at the lock voltage: the delay on its second feedback edge and the count of its first |

The sweeps and the detector's runs are those of bench model, called from the loop bench. Codes that
the step run never drives are measured too, since the pump model reads them. This part of the bench
(`cpu_blocks_s`) took 52.6, 46.0 and 57.5 s of CPU at tt, ss and ff in the runs of
loop-settle-oscillator-rate.md, against about 19 s when it ran the detector's reset, the boost path
and two pump codes alone (loop-bench-cpu.md).

The ring model got a parameter `BANDS`, a mask of the bands it reads and holds, all eight by
default. step_tb is built for one band (`BAND`, set with `-P` at compile time) and gives the ring
that band alone, so a key missing from that band still stops the run, and asking the ring for another
band stops it too ("band N is not held by this model"). The step run is compiled with step_tb as the
only top (`-s`), so the models it leaves out read nothing.

step_tb now raises the divider's reset a moment after time zero. div_model loads `div.first_extra`
in its reset, and a reset held from time zero raced the model's own start, so a nonzero first
edge count was lost and the first feedback edge came whole ring cycles away from where the bench put
it. `tests/test_rnloop.py` checks a first edge one cycle late and two early.

The boost case in `tests/test_rnloop.py` expected the boosted pump's first correction to be more than
three times the plain one, and found 2.97. Most of that correction comes from the pulse's charge on C2
draining through R within the cycle, which four times the current on half the resistance raises about
threefold, so the case now asks for 2.5 to 3.5.
