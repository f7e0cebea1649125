# Operating points and node shunts

Every bench deck that starts from an operating point puts a shunt (`.option rshunt`) from each node
to ground. It exists for nodes that only leakage holds, such as the node between two off devices in
a stack or a latch that floats while its clock is inactive. At ff (-40 C) that leakage is a few pA,
Newton's method can diverge on such nodes, and the operating point then comes out `nan` on every
node. The cells give every node that is held while a block is off or in reset a defined level, a
clear on a latch or a tie on the inner node of a stack, so that the shunt only has to be large
enough to do no harm.

## Shunts of the benches

| Bench | Decks | rshunt (Ohm) |
|---|---|---|
| ring | band staircases and the power point, started from zero (uic) | none |
| model | loaded ring staircase (gear), pump DC sweep | 1e12 |
| preset | bias run, replica sweep, conversion, main ring (the conversion's start at 1e9) | 1e12 |
| loop | fit, lock and settle decks | 1e12 |
| noise | ring noise deck, pump noise | 1e12 |
| precharge | leakage deck | 1e11 |
| pfdcp | static phase error, window sweeps, up and down match | 1e10 |
| obuf | tuning grid and point, rate check, gate run | 1e10 |
| div | divider decks | 1e10 |

The ring bench starts from zero. On the earlier cells the floating band plates then read the ring
closer to its settled rate in the first nanoseconds (doc/notes/ring-plate-settling.md). Its divider is held in
reset and its buffers are cleared, so the same decks also have an operating point (below).

## The check

`bench/oppoint.py` solves a deck's operating point at two shunts and lists the nodes that move the
most between them, with the number of device gates that read each node:

```
build/venv/bin/python bench/oppoint.py build/run/model/ring_band4_4p/ring_band4_4p.sp
```

By default the second run uses the deck's own shunt and the first a ten times stronger one
(`--shunts` sets both, and a deck with no shunt needs it). A node that leakage holds moves about nine
times as far between the two as the bench's own shunt moves it by itself. A deck with `.ic` lines is
solved as the start of a transient, so that those nodes are held as in the bench. Device-internal
nodes are left out. A move of more than 1 mV fails. That is the settling criterion the preset
bench's bias run applies to the integrator bias, and it is under 0.2 % of vdd at every corner.

The gate count follows the node down through every subcircuit it enters. A node that no gate reads
(gates 0) is the inner node of a series stack, a rail behind an off header or a capacitor plate. Its
level switches nothing, and it only shares its charge when its stack next conducts. By estimate, an
inner node of about 0.3 fF that is 55 mV off shares under 20 aC once, and a ring cell's rail of about
2 fF that is 22 mV off under 50 aC, against several hundred aC that a latch node or a phase moves on
every edge. Such a node cannot change a decision or a frequency.

## Results

Runs of bench/oppoint.py on the schematic (cells as in 86203d3, no extracted layout) at tt, ss and
ff, in scratch folders that are not committed. The decks are the ring and obuf benches' own (from
`signoff sim signoff/pll.toml ring|obuf --corner CORNER`), the model bench's ring decks (from its
`ring_frequencies`, every band), and for the other benches the decks their own builders write at
the corner, with ngspice not run on them: preset `bias_level` (seeds 1 and 2), `replica_sweep`,
`main_ring` (seeds 1 and 2), and a conversion (ratio 15, band 6, seed 1); pfdcp `static_phase`,
`window_run` and `match` (seed 1); precharge `leakage`; div `sweep` (2 GHz) and `power`; loop
`fit_point`, `lock_deck` and `settle_deck`; model `pump_currents`; noise `pump_noise`. The ring
bench's decks have no shunt of their own, so they were given 1e11 and 1e12. The largest move is over
every node, and the last column is over the nodes that a gate reads.

| Deck | Shunts (Ohm) | tt | ss | ff | Largest move on a gated node |
|---|---|---|---|---|---|
| ring bench, bands 0 to 7 and power | 1e11, 1e12 | 2.36 mV, obuf ins0 | 0.18 mV | 14.1 mV, obuf fnt0 (bands 1, 2, 3, 5 and 6: no operating point at one shunt) | under 0.1 mV |
| model loaded ring, bands 0 to 7 | 1e11, 1e12 | 2.36 mV, obuf ine180 | 0.18 mV | 14.2 mV, obuf ine180 | under 0.1 mV |
| model pump sweep | 1e11, 1e12 | 0.13 mV | 0.01 mV | 0.84 mV | 0.84 mV, cp bua (ff) |
| preset bias run, seeds 1 and 2 | 1e11, 1e12 | 0.49 mV | 0.03 mV | 6.19 mV, ftime mbm3 | under 0.1 mV |
| preset replica sweep | 1e11, 1e12 | 0.01 mV | 0.01 mV | 0.49 mV | under 0.1 mV |
| preset main ring, seeds 1 and 2 | 1e11, 1e12 | 0.01 mV | 0.01 mV | 0.45 mV | under 0.1 mV |
| preset conversion, seed 1 | 1e11, 1e12 | 30.6 mV, fcmp qam | 0.37 mV | no operating point | under 0.1 mV |
| loop fit | 1e11, 1e12 | 2.36 mV, obuf ine180 | 0.17 mV | 14.2 mV, obuf ine270 | under 0.1 mV |
| loop lock | 1e11, 1e12 | 2.36 mV, obuf fnt0 | 0.17 mV | no operating point at 1e11 | under 0.1 mV |
| loop settle | 1e11, 1e12 | 1.18 mV, pfd re_x | 0.09 mV | 8.56 mV, pfd re_x | under 0.1 mV |
| noise pump | 1e11, 1e12 | 0.00 mV | 0.01 mV | 0.00 mV | under 0.1 mV |
| precharge leakage | 1e10, 1e11 | 30.2 mV, pre o2 | 0.81 mV | 25.9 mV, pre foot | 30.2 mV, pre o2 (tt) |
| pfdcp static phase error, 0.35 V | 1e9, 1e10 | 37.9 mV, pfd re_x | 8.50 mV, pfd re_x | 42.6 mV, pfd re_x | 0.31 mV |
| pfdcp window sweep | 1e9, 1e10 | 37.9 mV, pfd re_x | 8.50 mV, pfd re_x | 42.6 mV, pfd re_x | 0.31 mV |
| pfdcp up and down match | 1e9, 1e10 | 0.36 mV | 0.51 mV | 0.23 mV | 0.23 mV |
| obuf tuning grid and point | 1e9, 1e10 | 1.25 mV, band plate | 1.14 mV, band plate | 21.8 mV, ring cell rail | under 0.1 mV |
| obuf rate check and gate run | 1e9, 1e10 | 42.9 mV, obuf fnt0 | 13.2 mV, obuf ine0 | 43.5 mV, obuf ine90 | 0.13 mV |
| div sweep and power | 1e9, 1e10 | 54.2 mV, wdog n0 | 44.5 mV, wdog n0 | 43.8 mV, wdog n0 | 0.13 mV |

Every node that moves by more than 1 mV has gates 0, except two in the precharge leakage deck at tt:
pre's comparator output o2 (30.2 mV) and the inverter after it, below (13.6 mV). In that deck vz
and the tap are both 0.35 V, so the comparator sits on its threshold, where its gain turns any
shunt into tens of mV. With go low, sh and sl are precharged high and the shared footer is off, so
neither node reaches the kill devices or the switches, and the leakage into vz and vctl that the
deck measures does not depend on them. The nodes with gates 0 are of three kinds:

* inner nodes of series stacks: obuf's ins0, int0, ine0 to ine270, fns0, fnt0, fne0 to fne270 and
  gn0 to gn270, the divider's hin, hfn and fbbx, div23's pqb, peb, nqy and ney, the watchdog's n0,
  pfd's re_x and the inner nodes of its flops, pre's foot, ftime's mbm1 to mbm5, fwin's qm1 and qm2,
  and fcmp's qam and qabm
* the rails and skip rails of the ring cells, which sit a few tens of mV or less above vss behind
  their off headers while the ring is stopped, and which the headers charge as soon as vb falls
* the band capacitors' bottom plates, held at vdd by their 1 MOhm keepers (about 1 mV at 1 GOhm).
  The scaled ring has no plates, since its bank is gate capacitance on driven bank lines.

The ring bias's tail (now tied to vss through 10 MOhm) moves under 1 mV in every deck, against 3.45
mV at tt and 17.9 mV at ff in the replica sweep before the tie.

## Ring decks at every corner

The model bench's `ring_frequencies` ran every band at every corner on the scaled ring of cd899a1,
with each band's holds bounded by the band below as in the bench. At tt it ran inside `make fit`,
and at ss and ff from a scratch script with the corner's SIGNOFF_ environment. Every deck found its
operating point at the bench's own 1 TOhm shunt and ran to its end. The figures are from the
schematic at gear and 4 ps.

| Corner | Bands run | Band 0 at 0.20 and 0.50 V (GHz) | Band 7 at 0.20 and 0.50 V (GHz) | CPU a band (s) |
|---|---|---|---|---|
| tt | 0 to 7 | 1.5029, 2.5793 | 3.2540, 5.2838 | 162 for all eight and the step check |
| ss | 0 to 7 | 1.3114, 2.1345 | 2.8135, 4.3758 | 12.5 to 34.3 |
| ff | 0 to 7 | 1.6866, 2.8503 | 3.7455, 5.9753 | 14.0 to 42.1 |

Band 0 takes the longest because its holds are bounded by the bench's fixed 0.6 GHz. On the cells
of 86203d3 band 0 at ss ran at 0.715 GHz at 0.20 V, too slow for one period in the measured part
of its first level. It now runs at 1.31 GHz there.

On the cells of 86203d3, the ring bench's decks with the divider in reset and the buffers cleared
found their operating point with no shunt for every band at every corner. That was not checked
again on the scaled ring, since the ring bench starts from zero.

## Operating points at ff

At ff the operating points of the decks that hold the divider and the buffers both depend on the
shunt in no orderly way: the ring
bench's band 1, 2, 3 and 6 decks fail at 1e11 and band 5 at 1e12, the model bench's decks converge
at 1e11 and 1e12 and six of eight fail at 1e13, and the loop's lock deck converges at its own 1e12
and fails at 1e11 and 1e13. Scratch copies of the ring bench's band 1 deck converged at every shunt
from 1e10 to 1e13, and with none, with the divider alone or the buffers alone. With 100 MOhm
resistors on obuf's weakest inner nodes it converged at 1e11 and 1e13, the two shunts tried, while
resistors on the divider's and reset-gated ties on five obuf nodes moved the failure to 1e12 or
1e13. Since no node that a gate reads moves, we take this to be Newton's path through several
hundred weakly held inner nodes rather than a floating node, and the cells were not changed. A
bench that meets it can start from zero (uic), as the ring bench does.

The preset bench's conversion deck (seed 1, captured as above) finds no operating point at ff at
1e11, 1e12 or 1e13, so the preset bench still stops there. Its main-ring deck, which stopped on seed
2 before the tail tie, now converges at 1e11 and 1e12 on both seeds.
