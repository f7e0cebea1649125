# Divider: first feedback edge after release

## What failed

The divider cleared every out and mod node in reset. From that state the first fb rising edge
followed the eighth rising edge of ck after release at every ratio, and only the later periods were
N long. At N = 15 and 3.75 GHz the first edge came about seven ring cycles before the next
reference edge, so the loop started with a phase error of almost half a reference period unless the
ring's start was moved to make up for it.

## Cause

In a chain of 2/3 cells each cell swallows one input cycle while its mod input is high, and the mod
pulses of one output period come at its end, around the mod0 edge. A cleared chain has no swallow
pending, so its first period is 8 cycles whatever p is. A cycle-level model of the chain (every
state of out0 to out2 and mod0 to mod2, all eight ratios) shows that the cleared state is right only
for N = 8, and that one state is right for every ratio: every out low and every mod high. That is the
chain just after a mod0 edge, with all three swallows still to come, so the cells with p high take
them in the first period.

## Fix

The clear now sets mod0, mod1 and mod2 high and the outs low, with the same three plus three
devices. mod0 is then high in reset and falls on the first counted edge, so fb is gated by a small
latch (arm) that rst clears and that sets once mod0 has fallen. fb then stays low through reset and
the first edge, and the first fb rising edge follows the Nth rising edge of ck after release.

Three stacks had both devices off in reset (the inner nodes of the hold latch's nor, of the gated
clock's pull-up and of the arm gate). Each inner node now has a small n device to ground that is on
only in reset. With them, one divider held in reset (p = 7) finds its operating point at ff and
-40 C with `rshunt=1e12`, with ck held low or high. The bench's deck of eight dividers still
does not, with ck held low, so bench/div.py keeps `rshunt=1e10` (div-cold-operating-point.md).

The divider grows from 118 to 131 devices (div 47, three div23 of 28). fwin uses div23 with its own
clear and is unchanged.

## Results

bench/div.py measures the first fb edge after release against N clock periods after the clock's
first edge of either sense. The sweep at the top rate holds the clock high, so the clock starts with
a fall and rises half a period later, as the ring does after en. There the error is the divider's
delay less half a period. The sweep at 2 GHz holds the clock low and starts with a rise, which the
divider counts as the first of N, so there the error is the delay less a whole period.

| Corner | Top rate | ratio_errors | rst_delay_errors | First edge error, top rate | First edge error, 2 GHz | Power at 3.75 GHz |
|---|---|---|---|---|---|---|
| tt | 5.4 GHz | 0 | 0 | -54.8 ps | -461.3 ps | 9.37 uW |
| ss | 3.9 GHz | 0 | 0 | -77.7 ps | -448.4 ps | 8.13 uW |
| ff | 5.4 GHz | 0 | 0 | -63.2 ps | -469.8 ps | 11.44 uW |

These are schematic figures from `python bench/div.py` at each corner. The error is the same within
0.1 ps at every ratio of a sweep, and every period after the first is exactly N. At tt the
divider drew 9.35 uW before this change.
