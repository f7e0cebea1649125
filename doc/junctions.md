# Junction geometry of the devices

Every transistor in spice/ is a BSIM-CMG device of the kit's cards (nmos_* and pmos_*, `bulkmod = 1`,
`geomod = 1`), and none of them carries source or drain junction geometry. This page shows that the
model then has no junction capacitance at all, and gives the rule that every device in spice/ now carries.

## What the model does

The kit ships BSIM-CMG 111.0.0 as Verilog-A beside the compiled OSDI model, and the parameter
descriptions compiled into the OSDI library are the same. We read its parameter list and its
"Junction current and capacitance" block (BSIM-CMG 111.0.0 Verilog-A release, bias-independent
calculations).

* `geomod` selects the shape of the gate around the fin (0 double gate, 1 triple gate, 2 quadruple
  gate, 3 cylinder, 4 unified fin shape). It has nothing to do with the source and drain.
* With `bulkmod = 1` each source and drain has a diode and a junction capacitance to the bulk
  terminal. Their zero-bias sizes are `CJS x ASEJ` (bottom), `CJSWS x PSEJ` (sidewall) and
  `CJSWGS x Weff0 x NFIN x NF` (gate-edge sidewall), and the same with CJD, ADEJ, PDEJ and CJSWGD for
  the drain.
* ASEJ, ADEJ, PSEJ and PDEJ are instance parameters in m^2 and m, per instance and not per fin, and
  default to 0. Nothing in the model computes them from NFIN, NF, TFIN, FPITCH or L.
* The kit's cards set no junction parameter, so the model's defaults hold: CJS = 5e-4 F/m^2,
  CJSWS = 5e-10 F/m, CJSWGS = 0, PBS = PBSWS = 1 V, MJS = 0.5, MJSWS = 0.33 and TCJ = 0 (no
  temperature dependence). The gate-edge term is therefore zero whatever the geometry.

So a device without ASEJ to PDEJ has no junction capacitance, at any fin count. The kit's own cell
netlists carry no junction geometry either, so they are no guide here.

## The one-device run

`python3 bench/junctions.py check` puts each device alone, with gate, source and bulk on ground and
the drain at a reverse bias of 0, 0.35 and 0.70 V (negative for pmos), at tt and 25 C. It reads the
model's own total drain junction capacitance (the operating-point value CJDT) and the whole drain
capacitance Cdd from an AC run at 1 GHz, without geometry and with the geometry of each rule below,
and compares CJDT with the junction equations evaluated by hand from the default parameters. The
figures below are schematic figures from that run on commit 2c64dc2 (one ngspice run, 0.6 s of CPU).
pmos_lvt gave the same values as nmos_lvt to the digits shown, since both take the same defaults.

| Fins | Drain bias (V) | Cdd, no geometry (aF) | CJDT, no geometry (aF) | Cdd, fin rule (aF) | CJDT, fin rule (aF) | By hand, fin rule (aF) | CJDT, footprint rule (aF) |
|---|---|---|---|---|---|---|---|
| 1 | 0.00 | 11.3 | 0 | 47.6 | 36.4 | 36.4 | 46.9 |
| 1 | 0.35 | 11.3 | 0 | 44.2 | 32.9 | 32.9 | 42.5 |
| 1 | 0.70 | 11.3 | 0 | 41.8 | 30.5 | 30.5 | 39.4 |
| 2 | 0.00 | 22.6 | 0 | 95.3 | 72.7 | 72.7 | 60.9 |
| 2 | 0.35 | 22.6 | 0 | 88.4 | 65.8 | 65.8 | 55.1 |
| 2 | 0.70 | 22.6 | 0 | 83.6 | 61.0 | 61.0 | 51.0 |
| 4 | 0.00 | 45.1 | 0 | 190.6 | 145.4 | 145.4 | 88.8 |
| 4 | 0.35 | 45.1 | 0 | 176.8 | 131.7 | 131.7 | 80.3 |
| 4 | 0.70 | 45.1 | 0 | 167.2 | 122.0 | 122.0 | 74.4 |

Without geometry CJDT is exactly zero and Cdd is the overlap and fringe capacitance alone, 11.3 aF a
fin and flat with bias. With geometry Cdd grows by CJDT, and CJDT follows the hand values to the
digits shown and falls with reverse bias as a graded junction should. The model therefore uses the
instance parameters as given and derives nothing by itself.

## The fin rule

Every device line of the kit's eight models (nmos and pmos, lvt, rvt, slvt and sram alike) needs
`asej`, `adej`, `psej` and `pdej`. We take the junction of a bulk fin as the base of the fin under
each source or drain: `tfin` = 6.5 nm wide and as long as the space between two gates, which is the
54 nm gate pitch of the kit's cell netlists less the 21 nm minimum length, 33 nm. A long device
keeps that space, since its gates sit on the same pitch. The perimeter leaves out the gate edges,
which belong to the gate-edge term. With NF fingers, inner regions are shared by two fingers, a
drain takes (NF + 1)/2 regions rounded down and the source the rest, so the source takes both outer
regions when NF is even.

For a terminal with r regions, e of them at an outer end (one for each terminal when NF is odd, two
for the source and none for the drain when NF is even):

| Parameter | Value |
|---|---|
| asej, adej | nfin x r x 6.5 nm x 33 nm |
| psej, pdej | nfin x (r x 66 nm + e x 6.5 nm) |

| nfin (nf = 1) | asej = adej (m^2) | psej = pdej (m) | Junction at 0 V, each terminal (aF) |
|---|---|---|---|
| 1 | 2.145e-16 | 7.25e-8 | 36.4 |
| 2 | 4.29e-16 | 1.45e-7 | 72.7 |
| 4 | 8.58e-16 | 2.9e-7 | 145.4 |
| 8 | 1.716e-15 | 5.8e-7 | 290.9 |

The sidewall term carries almost all of it (36.3 of the 36.4 aF a fin), so the rule is in effect
36 aF a fin a terminal at zero bias. The footprint rule in the table above, a planar device
`nfin x 27 nm` wide, gives 47 aF for one fin and less than the fin rule from three fins on. Both
rest on the model's default CJS and CJSWS, which the kit did not fit, so the size is an estimate
good to perhaps a factor of two. The fin rule is the one we propose because it follows the fin's
shape and scales exactly with nfin.

The junction diode's current with this geometry is about 2e-20 A a fin (JSS = 1e-4 A/m^2, JSWS = 0),
which no bench can see.

## What it changed

The added capacitance is three times a device's own drain capacitance without it, and a two-fin
inverter's output gains about 0.13 fF, close to the 0.15 fF of wire that every net already carries.
To see the size on a block, we ran the ring bench at tt and at ss, directly with the SIGNOFF_*
environment, once on the ring's cells as they are (vco_bias, vco_cell, ring and the div23, div and
obuf loads) and once on the same cells with the fin rule applied by `bench/junctions.py annotate`.
These are schematic figures from those four runs on the cells of main at 8b901a9.

| Figure | tt as drawn | tt, fin rule | ss as drawn | ss, fin rule |
|---|---|---|---|---|
| fmin_ghz | 1.0696 | 1.0240 | 0.7148 | 0.6852 |
| fmax_ghz | 5.6364 | 4.7813 | 4.6505 | 3.8349 |
| overlap_pct | 25.87 | 29.56 | 17.98 | 21.87 |
| window_margin_pct | 6.67 | 7.36 | 1.89 | -4.49 |
| window_worst_ratio | 13 | 8 | 10 | 15 |
| kvco_b0_ghz_per_v | 2.485 | 2.418 | 1.486 | 1.449 |
| kvco_b7_ghz_per_v | 7.915 | 6.855 | 5.989 | 5.083 |
| power_mw at 3.75 GHz | 0.2059 | 0.1984 | 0.1306 | 0.1667 |

The fastest band loses most (15 % at tt, 18 % at ss), since its bank capacitors are switched out and
the junctions then make a larger share of each node. At ss the ring's top falls to 3.83 GHz, under
the 3.9 GHz of the ring_high row, and ratio 15 (3.75 GHz) no longer lies inside any band's converter
window. The rule therefore broke that ring at ss, and the ring needed more speed at its top with it.

## How the cells carry it

Every device line in spice/ (829 lines in 18 cells) carries `asej`, `adej`, `psej` and `pdej` by the
fin rule, written by `python3 bench/junctions.py annotate spice/CELL.sp`, which prints a cell with the
rule applied to every device line and refuses a device that already has any of the four or has no
nfin. A device whose fins or fingers change needs its four values again, so
`python3 bench/junctions.py stale spice/*.sp` lists every device whose geometry is missing or is not
the rule's for its nfin and nf, and a pytest case fails on any such line. The mismatch draw of
bench/mismatch.py reads the same lines and is not disturbed by the extra parameters.

The ring took the junctions as more fixed load, as the table above shows, so its fixed load was cut
from 59 to 46 fins to keep each node's capacitance and the bands where they were
(doc/notes/ring-junction-load.md). Every bench's figures since then include the junctions.
