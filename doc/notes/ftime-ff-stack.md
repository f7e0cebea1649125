# ftime at ff: operating point of the cleared shift register

## What failed

The preset bench's bias run (ftime alone, en low, the reference running) found no operating point at
ff (-40 C) with `.option chgtol=1e-16 klu rshunt=1e12`. Gmin stepping, source stepping and the
transient operating point all failed, and every node was `nan` after the first iteration. The same
deck converged with `rshunt=1e10`.

## Cause

With en low, clr is high and each slave's feedback holds its sl node high, so both p devices of each
stage's output nor (gates clr and sl) are off. The node between them (qm1 to qm5) is then held only
by the leakage of two off devices, a few pA at -40 C. Scratch copies of the deck (1e12 on every node)
showed it: a 10 GOhm resistor on qm1 to qm5 alone let the operating point converge, on any one of
them or on the nand stacks mbm1 to mbm5 or twm it did not, and 100 GOhm on qm1 to qm5 was still
enough while 300 GOhm was not.

## Fix

Each stage has one more minimum n device (Nq1t to Nq5t) from qm to vss, gated by clr, which ties
the nor's inner node low while the register is cleared and is off while en is high. ftime goes from
126 to 131 devices. clr now drives fifteen gates instead of ten.

With it, the bias deck's operating point converges at ff with the bench's own options, and
`bench/oppoint.py` finds the nand stack nodes mbm1 to mbm5 (0.44 mV) as the largest moves between
1e12 and 1e13 Ohm. A copy of the bias deck then runs to its end at ff (24 s of CPU), with ib at
0.43958 V, but ib still moves 1.16 mV over its last two reference periods, so the bench's check
(1 mV) would fail. Whether that is ripple or settling was not looked at.
