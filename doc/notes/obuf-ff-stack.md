# obuf at ff: nor stacks in reset and the model bench's ring deck

## What failed

The model bench's loaded-ring deck (ring in band 4, divider held in reset with its clock stage
switching, output buffers cleared and closed) found no operating point at ff with
`.option method=gear rshunt=1e12`. Gmin and source stepping failed and every node went `nan`.

## Cause

With rstb low, rst is high and every nor in obuf (s0, t0, e0 to e270) is held low by its clear
device. Its pull-up is two p devices in series, the data input next to vdd and rst next to the
output, so when the data input is high the node between them (oas0, oat0, oae0 to oae270) sits
between two off devices. Scratch copies of the deck narrowed it down: with 10 GOhm on every node of
div, div23 and the ring cells the operating point still failed, with 10 GOhm on those six obuf nodes
as well it converged. The divider has the same kind of node in its hold latch and arm gate, and
the band capacitors' bottom plates in the ring (bank2p and bank2n in band 4, switch off) float as well.

## Fix

One minimum n device per nor (Nlos0, Nlot0, Nloe0 to Nloe270) from the inner node to vss, gated
by rst, as in the divider's hold latch. obuf goes from 114 to 120 devices.

The ring deck needs the divider's matching ties too. With this obuf and the divider as of that run
(Nhot and Narmt tie its inner nodes in reset) the operating point converges at ff at 1e12 Ohm, with the old obuf
and that divider it does not. The ring's floating band plates stay. They are in a frozen cell, and
a weak pull-up to vdd on each plate would define them. The node moves are in doc/operating_points.md.

With the operating point found, the copy's transient at ff (gear, 5 ps, the bench's step) stops at
1.53 ns with "timestep too small" on the enable driver's node enm. At 4 ps and 3 ps it runs to its
end (79 s and 96 s of CPU), and band 4 reads 2.649, 2.743, 3.020, 3.370, 3.690, 3.962 and 4.189 GHz
at vctl 0.20 to 0.50 V at 4 ps, within 0.15 % of the 3 ps run. The bench would need a 4 ps step at ff.
That was not compared with the bench's 1 ps trap check.

## Output buffer bench

bench/obuf.py before and after the ties. Every other figure (ring_ghz, min_pulse_ps, the four duty
cycles, offsets_open and offsets_close, reset_errors) is the same in both runs. The ss run before
the change was not made.

| Figure | Corner | Before | After |
|---|---|---|---|
| reset_clear_ps | tt | 58.15 | 60.76 |
| reset_clear_ps | ff | 48.69 | 50.45 |
| reset_clear_ps | ss | not run | 75.02 |
