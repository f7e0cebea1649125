# fdc: timing register cleared to the wrong state

## What failed

In the first cut of ftime, every output of the timing register asserted within a gate delay of en
rising. rst fell, start and twin rose and smp fell together, so the integrators never saw a reset
period and the target window never opened on a reference edge.

## Cause

Each register stage is a static master-slave flop with a clear. The master's clear gate was a NOR,
which forces the inverted master node low while en is low. With the clock high, the master's
feedback then holds a one, and the slave, which passes the inverted master node, shows a one as
soon as the clear lets go.

## Fix

The master's clear gate is a NAND with en, so a clear loads a zero into the master as well as the
slave. The outputs now move one reference period apart: rst falls on the first reference edge after
en, start and twin rise on the second, twin falls on the third, and smp and cmp move on the fifth.
