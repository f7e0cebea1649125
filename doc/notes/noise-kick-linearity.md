# Kick response of the ring and the start-up drift

## What failed

The noise bench on main (8b901a9, `signoff sim signoff/pll.toml noise --corner tt`, schematic) gave
rj_ps 7.39 ps, with 6.06 ps from the ring's output nodes. Its kick shifts ran from -475 fs to
2127 fs for 0.1 fC, and an earlier run whose kicks carried 0.125 fC gave the same largest shift, so
the response looked nonlinear and the ring's share could not be trusted.

## Cause

The response at p0 is linear. The largest shift did not come from a kick at all. The first kick
fell at 2.5 ns, while the ring's period was still settling from the start (264.2 ps on the tenth
period, 265.8 ps from the thirtieth, at a 2 ps step). The line fitted to the edges before that kick
carried the drifting period across it, and the 2.13 ps "shift" was that error. Because the rms
sensitivity is a mean of squares, the one bad kick set it: 1.26e14 rad/C with it, 5.7e13 rad/C from
the other nineteen, so the ring's noise power was about 4.8 times too high.

We measured the linearity on scratch decks made with the bench's `ring_deck` (band 6, vctl 0.3486 V,
tt, trap at 1 ps, the divider and output buffers as load), with kicks from 4 ns on, three or four
periods apart, and the smaller charge's sensitivity interpolated to the larger one's phases:

| Node | Charges (fC) | Shift ratio | Misfit |
|---|---|---|---|
| p0 | 0.025 and 0.1 | 4.06 | 3 % |
| p0 | 0.1 and 0.4 | 3.99 | 3 % |
| main header's rail | 0.1 and 0.4 | 3.1 | 6 % |
| skip header's rail | 0.1 and 0.4 | 4.1 | 11 % |

The main header's rail holds only a few fF, so 0.4 fC there is no longer a small signal. In the
bench itself at tt (920ec0c, with the crossings below) 0.1 fC on that rail still moved the edges
only 3.64 times as far as 0.025 fC did, with the two kicks on the same phases, while p0 read 4.02
and the skip rail 3.94.

At these charges the reading itself sets the limit, in two ways. A straight line between the two
samples around a crossing, at a 1 ps step, put the same kick up to 6 fs apart in two places of one
run, about a tenth of what 0.025 fC moves the edges at the rail's most sensitive phase. And the kick
source moved the edges by itself: at ff (23929c1) the rail's check read 3.59, with the check's
sensitivity about 60 s/C above the main kicks' at all four phases, an offset rather than a
compression. Eight kicks of no charge on the same rail, from a PWL source with the same corners,
moved the edges by -0.65, 0.05, -0.73, 0.00, -0.94, -0.04, -0.76 and -0.02 fs: the breakpoints
alone shift the integration's time points, and with them the edges, at every other phase. The
same kicks as Gaussian pulses from a B-source, which sets no breakpoints, read 3.92 with a misfit
of 3 % (scratch run at ff, band 4, vctl 0.409 V).

## Fix

* The kicks start after a lead-in of 6.5 ns (see noise-kick-spacing.md for why that long).
* Each shift comes from two edges before the kick and two after it, fitted with one common period
  and an offset on each side. Equal counts cancel a steady drift of the period, which the old fit,
  extrapolating the line before the kick, did not.
* Edges are left out after each kick until its charge has arrived: one at p0, two at the rails,
  where about a quarter of the shift lands on the second edge.
* Each edge is the root of a cubic through the two samples on either side of the crossing, which
  brought the same comparison within 1 fs at all but the rail's steepest phase.
* Each kick is a Gaussian current pulse, exp(-(t / 1 ps)^2), from one B-source a node.
* p0 takes 0.1 fC and the rails 0.0125 fC. Every run kicks each node again at four times its
  charge, on the phases of every fourth main kick at p0 and every second at the rails, and fails unless the edges move 4 times
  as far within 10 % and the misfit stays under 15 % (`noise.check_linear`).

With these, `signoff sim signoff/pll.toml noise` on 66dd59b (schematic) read:

| Corner | p0, 0.1 and 0.4 fC | main rail, 0.0125 and 0.05 fC | skip rail, 0.0125 and 0.05 fC |
|---|---|---|---|
| tt | 4.03 (misfit 1 %) | 3.87 (2 %) | 3.97 (0 %) |
| ss | 3.86 (8 %) | 3.90 (4 %) | 4.13 (2 %) |
| ff | 4.02 (1 %) | 3.86 (2 %) | 4.01 (2 %) |

The ring's sensitivity at p0 at tt has an rms of 5.8e13 rad/C, close to the 5.7e13 rad/C of
main's run without its first kick.
