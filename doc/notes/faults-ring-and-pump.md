# Circuit faults in the ring bias and the pump

The specification asks for two planted faults in circuits, one of which must move a row of the
model. Both are patches in tests/faults/ that signoff applies to a copy of the project, and each
names the one row that must fail in signoff/pll.toml.

| Patch | Slip | Row that catches it | Bench |
|---|---|---|---|
| vco_bias_floor_length.patch | Nbase of vco_bias at 84 nm, the length of Nctl, in place of 336 nm | band_overlap | ring |
| cp_bank2_one_unit.patch | Bank 2 of the pump drawn with bank 0's fins on both sides, so it gives one unit in place of four | bw_low | model |

## Why the band-swap fault is a listed miss

The first circuit fault swapped the bank lines of the two smallest bank devices in vco_cell, so
bands 1 and 2 and bands 5 and 6 trade places. We rebuilt it on the cells with junction geometry
(128ece4) and ran the ring bench at tt. It stopped with "no whole cycle between 1.37487e-09 and
1.93239e-09 s", as it did before the junctions, and no row got a figure.

This is what the ring bench is written to do. It times each band's holds from the band below, on
the rule that a higher band is faster, and it refuses bands out of order with an error. Any slip
that breaks the band order therefore stops the bench before a figure is printed, and signoff does
not count a crash as a catch. For the same reason we could not use an oversized bank device. It
slows band 0 under the bench's lowest guess (SLOWEST in bench/ring.py), and a hold then no longer
spans a whole cycle. We worked that out from the bench's timing rule and did not run it.

The patch stays in tests/faults/ring_band_bits_swapped.patch, rebuilt on the present vco_cell, as
a listed miss: a slip that the ring bench stops on rather than catches with a row. It is not a
[[fault]] entry, since signoff would count it as a failed fault.

## Ring: the floor device at the wrong length

Nbase sets the floor current that keeps the ring running at low vctl. Drawn at 84 nm it carries
enough current to lift the bottom of every band far more than its top, so each band covers a
narrower range and neighbouring bands stop overlapping. The band order is kept, band 0 stays
faster than the bench's guess, and the bench runs to the end, so the fault fails as a figure.

We first tried the device at ten times its fins (180 at 336 nm). At tt the ring bench stopped with
"band 0: 79 time steps a period at its top, 80 needed", because band 0's top rose above what its
time step allows, so that version was dropped.

Schematic figures of the ring bench with the fault, on the cells of 128ece4 (fixed load of 59 fins,
runs base84_ring_tt, _ss and _ff), against band_overlap's 10 %:

| Corner | fmin (GHz) | overlap (%) | window margin (%) | CPU (s) |
|---|---|---|---|---|
| tt | 2.243 | 4.69 | -14.16 | 83.3 |
| ss | 1.838 | 3.74 | 0.65 | 72.0 |
| ff | 2.531 | 3.42 | -28.51 | 91.0 |

ring_low (fmin at most 2.0 GHz) misses at tt and ff but not at ss, so the fault names band_overlap,
which misses at every corner.

## Pump: bank 2 at one unit

bench model fits the pump from DC sweeps of the cell at every code (`pump_currents`). The table's
code for each ratio picks its fitted current, and the linear analysis of model/loop.py turns that
current, the fitted ring gain and lf's R, C1 and C2 into bw_min_mhz, bw_max_mhz and pm_min_deg.
With bank 2 at one unit, every code with bit 2 set loses three units, so codes 6 and 7 give 3 and 4
units. The table uses code 6 at ratios 8 to 13 and code 7 at ratio 15, so those ratios run on about
half their pump current, and the bandwidth falls with it. The boost codes 24, 28 and 31 give 24, 25
and 28 units, so acquisition and lock time barely change.

We first tried bank 2 at two units, with bank 1's fins. At tt this gave bw_min 5.043 MHz, just
inside bw_low, and pm_min 47.91 deg, under phase_margin by only 2 deg, a catch that a small change
of the ring gain could undo. At one unit both rows miss by a clear margin.

Schematic figures of bench model at tt with the fault, on the cells of 128ece4 (runs
cpbit2_model_tt and cpbit2one_model_tt):

| Bank 2 | Iu (uA) | bw_min (MHz) | bw_max (MHz) | pm_min (deg) | lock (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| two units | 2.679 | 5.043 | 12.520 | 47.91 | 402 | 351.5 |
| one unit (the fault) | 2.460 | 3.975 | 12.520 | 43.04 | 402 | 335.1 |

bw_max comes from ratio 14, whose code 8 has no bit 2, so bw_high cannot catch this fault.
