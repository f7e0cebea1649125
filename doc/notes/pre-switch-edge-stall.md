# pre: transient stalls at the stop edge

## What failed

The first precharge runs (ladder, pre and lf at tt, from 0.5 V down to V1) stopped with
`Timestep too small` in the 100 ps in which pre stops. The run reached the tap, done began to
rise, and ngspice gave up. Moving a single device, a 0.15 fF capacitor or a simulator option
moved the stall to another edge or removed it, so the failure was numerical and not a property of
the circuit. A bare chain of two kit inverters on the FF card stalls in the same way at its first
edge, so the kit's models in ngspice are part of the cause.

## Cause

Three things in the first netlist made those edges hard for the solver:

* The output switches' clamps were driven by the stop signal. At the stop, each clamp pulled the
  node between the mirror and the series switch (az, bz) across vz while the switch still carried
  16 units.
* The mirror gates had no capacitance beyond their devices, so every switch edge kicked them.
* The done port had no wire load, and its node rang from step to step under trapezoidal
  integration.

## Fix

* The clamps now act only while go is low. At the stop, the series switch opens and the mirror
  runs into its own rail, so az stays above vz and bz below it on every switching edge. Once go
  falls, the clamps pull az to vss and bz to vdd, and the off-state leakage is unchanged.
* The mirror gates carry 50 fF each (nbias, pbias), and done carries its wire load.
* The decks that hold pre set `.option chgtol=1e-16` and limit the step to 5 ps. A run that still
  stalls is repeated with a maximum step of 2 ps (bench/precharge.py). A run that stalls at 2 ps
  fails the bench, and the step of the run that finished is printed.
* On the FF card the operating point itself failed (NaN on every node) for some starts. The
  precharge runs therefore skip it: the supplies ramp up in 50 ps, and the filter and the ladder
  taps start from `.ic` values (`uic`). go rises 2 ns later, after every logic node has settled.
* The leakage sweep (a DC sweep with go low) failed its first operating point on the FF card in
  the same way. It runs with `.option rshunt=1e11`, which raises the leakage figure by about 30 pA
  (0.066 to 0.096 nA at tt).

The precharge stage was later redesigned to 63 devices (pre-lean-redesign.md), and this part of it changed.
