# Operating points and node shunts

Every bench deck puts a shunt (`.option rshunt`) from each node to ground. It exists for nodes that
only leakage holds, such as the node between two off devices in a stack or a latch that floats
while its clock is inactive. At ff (-40 C) that leakage is a few pA, Newton's method can diverge on
such nodes, and the operating point then comes out `nan` on every node. The cells are meant to give
every node that is held while a block is off or in reset a defined level, a clear on a latch or a
tie on the inner node of a stack, so that the shunt only has to be large enough to do no harm.

## Shunts of the benches

| Bench | Decks | rshunt (Ohm) |
|---|---|---|
| model | loaded ring staircase (gear), pump DC sweep | 1e12 |
| preset | bias run, replica sweep, conversion, main ring (the conversion's start at 1e9) | 1e12 |
| loop | fit, lock and settle decks | 1e12 |
| noise | ring noise deck | 1e12 |
| precharge | leakage deck | 1e11 |
| pfdcp | static phase error, window sweeps, up and down match | 1e10 |
| obuf | tuning, grid and gate-pulse decks | 1e10 |
| div | divider decks | 1e10 |

## The check

`bench/oppoint.py` solves a deck's operating point at two shunts and lists the nodes that move the
most between them:

```
build/venv/bin/python bench/oppoint.py build/run/model/ring_band4_5p/ring_band4_5p.sp
```

By default the second run uses the deck's own shunt and the first a ten times stronger one
(`--shunts` sets both). The stronger shunt converges wherever the bench's own does, and a node that
leakage holds moves about nine times as far between the two as the bench's shunt moves it by
itself. A deck with `.ic` lines is solved as the start of a transient, so that those nodes are held
as in the bench. Device-internal nodes are left out.

A move of more than 1 mV fails. That is the settling criterion the preset bench's bias run
already applies to the integrator bias, and it is under 0.2 % of vdd at every corner.

## Results

Runs of the schematic (no extracted layout), on copies of the decks the benches write, with the
cells as changed for ftime, obuf, pfd and fcmp, in scratch folders under `build/run/` that are not
committed. The figures are from the default pair of shunts.

| Bench deck | Corner | Shunts (Ohm) | Largest move | Node | Result |
|---|---|---|---|---|---|
| preset bias run | ff | 1e11, 1e12 | 3.25 mV | xtime.mbm5 | fails |
| preset bias run | tt | 1e11, 1e12 | 0.25 mV | xtime.mbm1 | passes |
| preset replica sweep | ff | 1e11, 1e12 | 17.9 mV | xring1.xring.xbias.tail | fails |
| preset replica sweep | tt | 1e11, 1e12 | 3.45 mV | xring5.xring.xbias.tail | fails |
| model loaded ring, band 4 | ff | 1e11, 1e12 | 159 mV | xring.xstage0.bank2n | fails |
| model loaded ring, band 4 | tt | 1e11, 1e12 | 2.35 mV | xobuf.ine0 | fails |
| pfdcp static phase error, seed 1, 0.35 V | ff | 1e9, 1e10 | 44.9 mV | xpre.dx | fails |
| pfdcp static phase error, seed 1, 0.35 V | tt | 1e9, 1e10 | 475 mV | xpre.dx | fails |
| pfdcp window sweep W, seed 1 | ff | 1e9, 1e10 | 42.8 mV | xpfd.re_x | fails |
| obuf gate pulses | ff | 1e9, 1e10 | 108 mV | xring.xstage0.bank2n | fails |
| obuf gate pulses | tt | 1e9, 1e10 | 441 mV | xring.xstage0.bank1n | fails |

The bias run at ff also passes between 1e12 and 1e13 Ohm, with 0.44 mV on xtime.mbm3, so the
bench's own shunt moves no node of ftime by more than about 0.4 mV there.

None of the nodes that fail is a latch's storage node. They are of three kinds:

* inner nodes of a series stack with both devices off, which are the nand stacks of ftime (mbm1
  to mbm5) and the tail of the ring's bias while the ring is stopped (`xbias.tail`)
* nodes that a conducting device passes the far rail to, which settle a threshold short of it only
  through leakage (obuf's ins0 and ine0 to ine270, the divider's hin, the pfd's re_x, s1_u and l2_u)
* the bottom plates of the ring's band capacitors whose switch is off (bank2p and bank2n in
  band 4), which nothing but the off switch's leakage holds

The precharge stage's xpre.dx, the largest move in the detector decks, is a node of pre, and the
window flags' nodes were not looked at further. The band plates are in vco_cell and the tail in
vco_bias, which are frozen. A weak pull-up to vdd on each plate would define them. These rows stay
failed until those nodes are given defined levels.
