# Output buffer: a node name that ngspice takes as ground

## What failed

In the first cut, ck270 ran through reset and never closed, while the other three phases gated
correctly.

## Cause

The netlist names each phase's nodes with a suffix. For the fourth phase the suffix was d, so the
series node of the output nand became gnd, which ngspice ties to node 0. The nand was left with one
pull-down device and followed the clock alone.

## Fix

The suffixes are now the phase in degrees (0, 90, 180, 270), so no node name can spell gnd.
