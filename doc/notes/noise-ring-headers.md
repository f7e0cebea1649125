# Header noise through the rails' sensitivity

## What failed

The noise bench counted each bias-gated header of the ring as if its gate noise moved the ring a
quarter as much as vb does, one cell of four. That overstates a header that shares its cell's
current with another: the main header barely tunes the cell, since the skip header sets its
current, yet it was charged with the whole effect of vb on both. On main (8b901a9, tt) the main
header gave 2.55 ps and the skip header 1.35 ps of the 4.03 ps of rj_control_ps (recomputed from
that run's spectra).

## Fix

The bench kicks the rails that the headers drive (rail and skiprail of the stage that drives p0) as
it kicks p0, and counts every device of the stage with the difference of the sensitivities at its
drain and source, so that a header feeds its rail and a main PMOS passes noise from its rail to the
output. A rail feeds both sides of the cell, so its sensitivity repeats every half cycle and its
kicks walk half a cycle. The outn side is p0's sensitivity half a cycle on. The four stages are
taken as equal. On 66dd59b (schematic) the headers of the four cells give 1.32 ps at tt and 1.84 ps
at ss, printed as rj_header_ps and included in rj_ring_ps (2.35 and 3.48 ps).

The divider's input inverter loads p0 and not p4, so the two sides are not quite equal. The band
switches, the resistors and the load devices of the cell are left out, and we have not estimated
what they add.
