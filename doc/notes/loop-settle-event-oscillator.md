# Loop: a smooth feedback source stops the settling run at steps over 5 ps

## What failed

The settling run stopped with "timestep too small" whenever its maximum step was 10 ps or more, so
it ran at 5 ps, about 800 of its 900 time points a reference cycle at that step, and cost about
8.4 s of CPU a cycle at tt (90 cycles, 755 s, in the last signoff run).

## Cause

Found on scratch decks at tt (the settling deck of that run, cut down), each a single ngspice run:

* Two inverters of the kit driven from a source with no breakpoints (a B-source, or an independent
  `sin` source) through 200 Ohm stop at a 10 ps maximum step when the second output carries no wire
  load, and the same chain driven from a `pulse` source runs at 50 ps. With 0.15 fF on every node
  the chain runs at 50 ps from either source.
* In the settling deck the feedback edge came from a B-source (`tanh` of the fitted phase). At
  10, 20 and 50 ps the run stopped at the first feedback edge (9.6 ns) whatever the edge's slope, the
  charge tolerance, `xmu`, `itl4` or the method; without the detector it ran.
* The watchdog's output `ck` had no load in the deck, and the watchdog alone stopped at 10 ps. With
  1 fF on `ck` it ran at 20 ps for 40 ns; with 3 fF it runs 400 ns at 20 ps and stops at 358 ns at
  50 ps.
* Once a step fails, every smaller step fails too, down to about 1e-12 of the maximum step, and the
  node named is the first node of the deck; the iteration count does not change with `itl4`. This
  fits a Newton step that leaves the models' range on a large step into an edge and a solution that
  does not recover, but that was not traced inside the simulator.

## Fix

* The settling run's oscillator and divider are an XSPICE `d_osc` at f / N, whose frequency follows
  vctl on a table of the fitted curve (5 mV points, within 2e-5 of it), and a `dac_bridge` with a
  20 ps ramp as the divider's output stage. Its edges are events, so the simulator lands on each
  feedback edge as it does on a `pulse` edge. `xtrtol=7` keeps the truncation tolerance that the
  code models would otherwise lower to 1.
* The nets that go to the logic carry a logic input: 3 fF on the watchdog clock (the
  loss-of-reference detector's flop clocks and their wire) and 1 fF on win, win2 and pre_done, in
  the settling and the lock run.
* The maximum step is 20 ps. A hand run at tt (from band 6 at 0.3743 V) at 50 ps stopped in the
  watchdog ring at 338 ns.
* The operating point of the new deck diverges from a start at zero unless fb starts at 0
  (`.ic v(fb)=0`).

## Checks

On the first 45 ns of the settling run at tt, the feedback edges at a 20 ps and a 1 ps maximum step
agree within 0.3 ps and vctl within 0.03 mV, and 10 and 50 ps agree as closely. Against the old
block (itself within 0.2 ps of a 1 ps run) the edges follow within 20 ps over the whole run, but
the loop's slow tail after it comes inside 25 ps peaks at 21 ps instead of 9, so the worst error of
cycles 70 to 90 rose from 9.0 to 20.8 ps in a hand run at tt. With both blocks at constant vctl the
feedback period agrees within 3e-6. The settling run was lengthened from 90 to 100 cycles, so the
last 20 cycles start 15 cycles after the loop comes inside 25 ps at ss (257 ns) and 21 at tt
(233 ns). In `signoff sim` the settling run then cost 491 s at tt (100 cycles) against 755 s
for 90 cycles before, and the loop bench held 17.2 ps at tt and 3.4 ps at ss over its last 20
cycles.

The oscillator later moved to the ring's rate with a divider after it, since `d_osc` at f / N
lagged the curve under the pump's ripple (loop-settle-oscillator-rate.md).
