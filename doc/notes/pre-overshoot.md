# pre: overshoot past the tap

## What failed

The first cut stopped 4 to 6 mV past the tap at tt, always in the direction of travel: from 0.50 V
down to V1 it settled at 0.2447 V, and from 0.20 V up to V2 at 0.3054 V (bench pre at tt on the
schematic, all ten taps from both ends, worst 5.97 mV). That is most of the 10 mV of vctl that the
preset error budget gives to precharge overshoot and ring start, before any mismatch.

## Cause

Two effects add up, and both grow with the ramp rate (about 10 mV/ns at tt):

* The comparator needs a few hundred picoseconds of growing overdrive before its output crosses
  the logic threshold.
* The tap input lags. The comparator's tail follows vz, so the tap-side input device pulls a
  displacement current through its gate capacitance, and the select tree's resistance turns it
  into 1 to 2 mV of error on the tap side.

## Fix

While pre runs, an extra input device of a quarter of the input width is switched in parallel
with the leading input: on the vz side when driving up, on the tap side when driving down. In weak
inversion that moves the trip point by n kT/q ln(1.25) against the direction of travel, so the
comparator trips early by about as much as the delay and the lag carry vz on. The devices are
enabled only by run, so the direction latch samples an unbiased comparator.

The lead grows with temperature while the overshoot grows with the ramp rate, so the match is not
the same at every corner. Bench pre (schematic, every tap from 0.20 and 0.50 V) gives:

| Corner | Worst settled error | Sign |
|---|---|---|
| tt | 0.99 mV | early and late about equally |
| ss | 3.09 mV | short of the tap, the lead is a little large |
| ff | 3.9 mV | past the tap, the lead is a little small |

A first try with an eighth of the input width left 5.3 mV at ff (taps V1 and V5 only).

These runs draw no mismatch. The input pair alone adds an offset of about 2.7 mV sigma, an
estimate from the area rule (15 mV over the square root of 64 for each device), which the preset
bench's seeds cover.

The precharge stage was later redesigned to 63 devices (pre-lean-redesign.md), and this part of it changed.
