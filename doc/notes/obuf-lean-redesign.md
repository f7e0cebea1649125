# Output buffer: lean redesign

## What failed

The first cut of obuf had 282 devices against a budget of about 115, and it made the transistor loop
deck slow. Each phase synchronised gate on its own clock with two flip-flops and then an enable latch,
so every phase made its own decision. When the gate edge landed close to one phase's sampling edge,
that phase could open or close one ring cycle after the phases that follow it. In a scratch deck with
ideal four-phase clocks at 3.75 GHz (tt), one gate opening gave first rising edges 847, 647, 714 and
781 ps after the gate edge on ck0, ck90, ck180 and ck270, so ck0 opened last.

## Cause

Four independent synchronisers can resolve the same asynchronous edge on different cycles. Nothing
tied the phases' decisions together, and each synchroniser cost 48 devices.

## Fix

There is now one synchroniser, a flip-flop on the rising edge of ck0. Its master is open while ck0 is
low and its slave while ck0 is high. The slave feeds a chain of four enable latches, one for each
phase in the order ck0, ck90, ck180, ck270, and each latch is open while its own phase is low. Each
output is its restored phase ANDed with its enable, so an enable only changes while its phase is low
and no pulse can be cut.

With the rising edge of ck0 at 0 and a period T, the slave changes just after 0. The ck0 enable takes
it when ck0 falls at T/2, the ck90 enable at 3T/4, the ck180 enable at T and the ck270 enable at 5T/4.
The first full pulses therefore come at T, 5T/4, 3T/2 and 7T/4, in cyclic order, and closing works the
same way. Every enable input changes at least a quarter period away from the edge that closes its
latch. The master has half a period to settle before the slave closes, and the slave then has the
whole low phase of ck0 before the ck0 enable closes.

The latch (a clocked inverter, a NOR with the clear and a clocked feedback inverter), the restore
inverters and the output stage are the first cut's, so the duty cycle and the fix recorded in
obuf-duty-cycle.md still hold. Every latch has the clear, so rstb low closes every output at once and
leaves no stale state in the synchroniser.

| Part | Devices |
|---|---|
| rstb inverter | 2 |
| restore, four phases | 16 |
| synchroniser, two latches | 24 |
| enable chain, four latches | 48 |
| NAND and driver, four phases | 24 |
| Total | 114 |

Each ring node still sees one two-fin n and p pair. The charge drawn from an ideal source on p0 over
one edge is 166 aC for both the old and the new cell, which is 0.24 fF at 0.70 V (scratch deck, tt,
ideal four-phase clocks at 3.75 GHz, gate open). That is the figure the ring bench uses for a
missing obuf.

## Results

All figures are from the schematic. The obuf figures come from `signoff sim signoff/pll.toml obuf
--corner CORNER`, with the ring tuned near 3.75 GHz.

| Corner | Ring (GHz) | min_pulse_ps | Duty cycle (%) | reset_clear_ps | reset_errors | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 3.718 | 129.46 | 48.2 to 48.4 | 58.2 | 0 | 358 |
| ss | 3.715 | 122.80 | 46.0 to 46.2 | 74.0 | 0 | 345 |
| ff | 3.746 | 130.94 | 49.1 to 49.2 | 48.7 | 0 | 402 |

The first cut gave 129.1, 122.6 and 130.5 ps. `signoff sim signoff/pll.toml ring --corner tt`, with
this obuf on p0, p2, p4 and p6, gave ring_low 1.0699 GHz, ring_high 5.6093 GHz and band_overlap
25.81 % (322 s of CPU), against 1.07, 5.61 and 25.8 before.

We also ran the obuf bench's gate sequence with the ring at its fastest (band 7, vctl 0.50 V), from
a scratch script that calls the bench's own functions. Every one of the 17 gate edges opened or
closed the phases in cyclic order at each corner. The first and last high pulses of each burst were
at most 2.6 ps shorter than the median high pulse, so the gating adds no short pulse. The steady
pulses themselves are shorter than 100 ps there, because half a period of the ring is.

| Corner | Ring (GHz) | Narrowest pulse (ps) | Narrowest first or last pulse (ps) | Median high pulse (ps) |
|---|---|---|---|---|
| tt | 5.742 | 86.6 | 86.6 | 87.3 to 87.6 |
| ss | 4.755 | 98.1 | 98.1 | 100.7 to 100.9 |
| ff | 6.472 | 74.6 | 79.5 | 79.7 to 79.9 |

At ff the narrowest pulse is the steady low pulse. The ring bench ran at tt only, and the model and
loop benches were not rerun with this cell.

## Simulation cost

A scratch deck with ideal four-phase clocks at 3.75 GHz, 20 fF on each output and the gate toggled
about every 1.24 ns ran 12 ns at a 1 ps maximum step (tt). It took 127 s of CPU with the first cut
and 50 s with this one, about 10.6 and 4.2 s for each simulated nanosecond. Repeated runs on the
shared machine varied by up to 15 %.
