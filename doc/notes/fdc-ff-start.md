# fdc: the conversion deck's operating point at ff

## What failed

At ff the preset bench stopped on the conversion deck: no operating point at the bench's 1 TOhm
shunt ("Transient op failed, timestep too small"). It fails without mismatch too, with gmin
stepping as well as without it, and at 100 GOhm. It converges at 10 GOhm with gmin stepping.

## What was found

`bench/oppoint.py` on a copy of the seed-1 deck (ratio 12, band 5), at 1 and 10 GOhm with gmin
stepping, lists 208 nodes that move by more than 1 mV. The largest were in fwin, where three stack
nodes sit between two off devices while the counter is cleared:

| Node | Move (mV) | Held by |
|---|---|---|
| ckgp, between the two p devices of the clock gate's nor | 57 | leakage only |
| qm1 and qm2, inside the flops' output nor | 23 to 27 | leakage only |

These are the same nor stacks that stopped ftime's bias run at ff (ftime-ff-stack.md), and they now
have the same fix. Each has a minimum n device to vss gated by clr, which is on while start is low
and off during a conversion. fwin goes from 64 to 67 devices.

The deck still found no operating point after that. Scratch copies, all at ff with gmin stepping,
narrowed it down:

| Deck | Result |
|---|---|
| ftime, ladder, level switches and the five replica rings | converges |
| the same with the five window counters | fails |
| ftime and one window counter, no ring | fails |
| the same, 10 GOhm on every inner node of its three div23 cells | converges |
| the same, 10 GOhm on the nodes of one of div23's two flops only | fails |
| full deck, 10 GOhm on every node of every cell and of the deck | fails |

While fwin holds its clock low and its chain cleared, the dynamic nodes of div23 have no defined
level. ney sits between two off devices in every cell, nqb too in a cell whose p input is low, and pea
in cells 0 and 1. nqy and peb are a threshold short of a rail and are held there by leakage. div23 is
the divider's cell and is not changed here. In the full deck even a shunt on every circuit node is
not enough, while a shunt that also reaches the devices' inner nodes (`rshunt`) is. The singular
matrix warnings name inner nodes of the ring cells' gate-capacitor loads.

## Fix

The conversion now finds its start in two runs, at every corner. The first solves the operating
point with a 1 GOhm shunt, with ib and ibr held at the settled bias as before. The second holds every
node at that solution with `.ic`, solves the device-internal nodes at the bench's 1 TOhm shunt and
runs the transient from there. The nodes that only leakage holds (the div23 nodes above, the ring
cells' supply rails and band plates) start a few tens of mV from where 1 TOhm would leave them.
They are dynamic nodes that the clock or the clear overwrites long before the windows open, and
every node that the decision reads (ladder taps, bias, integrators) is held by a conductance many
orders of magnitude above the shunt. At seed 1, ratio 12, ff, the first run did not converge at
10 GOhm and did at 3 and 1 GOhm.

At tt, where the plain operating point converges, both starts give the same conversion (seed 1,
ratio 13, band 5): the same code 11110 and a decision error of 1.556 % from the plain operating point
against 1.555 % from the 1 GOhm start.

## Result

`signoff sim signoff/pll.toml preset --corner ff` now finishes on seeds 1 and 2 (schematic, run
ff5 at commit 1001dcb). The worst preset is seed 1, ratio 12, band 3, tap t3 precharged from the top
of the range, 8.49 % slow. The conversion ran at that seed and ratio.

| Figure | ff |
|---|---|
| err_pct | 8.490 |
| chain_err_pct | 8.490 |
| decision_err_pct | 2.062 |
| wrong_decisions | 0 |
| window_err_cycles | 0.0186 |
| swing_mv | 246.24 |

A start from a 50 ps supply ramp with `uic` was tried first and not kept. The ramp kicks the
integrator bias through the mirror devices' gate capacitance from 0.460 to 0.479 V, and its 25 ns
filter leaves ib 7 mV high when the windows open. The integrator swings came out 5 % larger and the
decision errors 1.5 points higher than from the operating point at tt, and level 4 read the other way.
