# Detector: window flags read a reset that had already ended

## What failed

The first cut sampled "the other edge has not come yet" with a flip-flop clocked by the first edge
delayed by W, and by 2W for win2. win2 was set in every cycle at tt, even with 30 ps between the
edges, while win behaved.

## Cause

The data input was the other flip-flop's output or the reset. Both fall again about 45 ps after the
later edge, so by the time the 2W tap fired (about 100 ps after the first edge) the data looked like
"no edge yet" in every cycle.

## Fix

The samplers now run the other way round. Each edge goes down its own tapped delay line, and the
taps are sampled when the reset starts, which is a fixed delay after the later edge. A tap that is
already high at that moment means its edge led by more than the threshold. The thresholds are the
line delay less the start-of-reset delay, both built from the same stages, so W and 2W track the
corner. To make sure that a cycle with no reset (a missing edge or a slip) never reads as lock, every
sampler is preset to an error while ref is low, and a reset overwrites the preset only when it comes.
A sweep with 20 ps clock edges at tt put W between 50 and 55 ps and 2W between 105 and 110 ps on
both sides.

The detector was later redesigned to 120 devices (pfd-lean-redesign.md), and this part of it changed.
