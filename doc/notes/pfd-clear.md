# pfd: clear of the flag retiming latches

## What failed

The masters m1 and m2 of the window-flag retiming latches are set to an error while en is low, but
the slaves l1 and l2 had no clear. A slave is a clocked inverter that floats while ref is high, so
a deck that starts with ref high and en low left l1 and l2, and with them win and win2, at
whatever level Newton reached.

## Fix

A static inverter makes enb from en, and a minimum n device on each slave output (Nl1en, Nl2en)
pulls it low while en is low. That is the level the open slave takes from the cleared master,
so the two never fight, and while en is low win and win2 read an error whatever ref does. While en
is high the devices are off and the latches work as before. pfd goes from 120 to 124 devices,
placed after every other device of the cell.

## Check

The detector-and-pump bench draws mismatch in netlist order (`mismatch.apply`), and the pump's
devices follow the detector's, so four more devices shift the draw of every device after them. The
seeded figures therefore moved although the circuit did not:

| Figure | Corner | Before | After |
|---|---|---|---|
| spe_ps (seeds 1 and 2, worst) | tt | 9.938 | 31.65 |
| spe_ps | ff | 12.4 | 39.8 |
| spe_ps | ss | 12.26 | 20.35 |
| kpd_ua | tt | 39.17 | 33.47 |
| w_ps, w2_ps | tt | 51, 102 | 51, 102 |
| w_ps, w2_ps | ss | 69, 144 | 69, 144 |
| icp_ua, mismatch_nom_pct (no draws) | tt, ff, ss | unchanged | unchanged |

The ss figure is now above the 20 ps limit. Two copies of the tt static phase error deck (seed 1,
0.35 V) show that the draw order and not the clear causes this. With the old detector's draws and the four
devices added without a draw, the error is 1.973 ps against 1.974 ps before. With every draw
removed it is -0.469 ps before and -0.495 ps after at tt, and -0.407 ps and -0.422 ps at ff. Draws
keyed by device path (`mismatch.by_path`, as the preset bench uses) would keep every other device's
draw when a cell grows.
