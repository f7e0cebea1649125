# Divider: no operating point at -40 C

## What failed

At ff and -40 C, ngspice could not find the operating point of the divider testbench. Gmin
stepping and source stepping both failed and every node came back as nan. A single div with rst high
and ck held high failed the same way at tt and ss once the temperature was set to -40 C, and it
converged at 0 C and above.

## Cause

In reset the divider holds every clock low, so many inner nodes of the TSPC stacks sit between two
devices that are both off. At -40 C their leakage is so small that these nodes are nearly
undefined at DC, and Newton's method breaks down on them.

## Fix

The divider and output buffer testbenches set `.options rshunt=1e10`, a 10 GOhm shunt to ground on
every node. With 0.7 V across it each shunt draws 0.07 nA, which moves neither the timing nor the
microwatt supply figures. A shunt of 1e11 still converged for one divider, and 1e12 did not for the
eight-divider deck, so 1e10 leaves some margin. Any deck that holds div or obuf at -40 C needs the
same option.
