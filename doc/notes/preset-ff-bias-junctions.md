# Preset at ff: the bias run's operating point with junction geometry

## What failed

On the cells of 5cf008c, which carry junction geometry on every device, the preset bench stops at
ff on its bias run (ftime alone, en low, the reference running) for mismatch seeds 1, 4 and 7:
"Transient op failed, timestep too small", trouble with node xtime.ckb at the initial time point,
after gmin and source stepping both failed. Seeds 2, 3, 5, 6 and 8 and the deck without mismatch
converge. The sweeps of doc/preset_sweep.md lose those seeds at ff. CI runs seeds 1 and 2 and
converts at one of them only, so CI stops at ff only when seed 1 has the least margin.

## What was found

Scratch runs of the bias deck (bench/preset.py's `bias_level` with signoff's header and start-up,
ff, in a scratch folder):

| Deck | Result | ib (V) |
|---|---|---|
| seed 1, the bench's options (1 TOhm shunt, KLU) | no operating point | |
| seed 1, sparse solver in place of KLU | no operating point | |
| seed 1, 100 GOhm shunt | runs to its end, 14 s of CPU | 0.43843 |
| seed 1, 10 GOhm shunt | runs to its end | 0.43843 |
| seed 1, junction geometry removed from every device | runs to its end | 0.43837 |
| seeds 1, 4 and 7 on the cells of main (no junction geometry) | run to their end | 0.43837 to 0.43979 |

So the junctions do not move the bias itself (0.06 mV at seed 1), and only the solve at 1 TOhm
fails. `bench/oppoint.py` on the seed 1 deck at 10 and 100 GOhm names the nodes that only leakage
holds:

| Node | Move (mV) |
|---|---|
| xtime.mbm4 | 24.6 |
| xtime.mbm3 | 18.9 |
| xtime.mbm2 | 13.1 |
| xtime.twm | 9.1 |
| xtime.mbm5 | 4.6 |
| xtime.mbm1 | 1.9 |

Every other node moved by under 0.01 mV. These are the inner nodes of ftime's nand stacks, which
sit between two off n devices while en is low. Before the junction geometry the same nodes were
already the largest moves, at 0.44 mV between 1 and 10 TOhm (ftime-ff-stack.md). Each now also
carries the junctions of both devices. Why that tips the solve at these three seeds and not at the
others was not looked into further.

## Fix

The bias runs now take the two-run start of the conversion deck (fdc-ff-start.md): each solves its
operating point at the 1 GOhm start shunt and then runs at the bench's 1 TOhm from .ic on every
node of that solution. At tt, seed 1, ib is 460.14483 mV either way. The preset bench ran to its
end at ff on seeds 1 and 2 with this start. The tie in spice/ftime.sp, which would also hold the
same stacks in the conversion deck, was not made, and seeds 4 and 7 at ff were not run again.
