# Detector and pump benches: time step collapse in ngspice

## What failed

Transient runs of the detector stopped with "timestep too small" at a clock breakpoint, at any
maximum step above 1 ps, although nothing was switching at that moment. With the ring in the deck the
operating point failed too, with singular-matrix warnings on the ring's band-load devices.

## Cause

The default charge tolerance (1e-14 C) is far above the charges of these devices, so the step grew
until the integration went unstable, and at the next breakpoint it could not recover. The ring held
off leaves nodes that only device capacitance ties down, and the default sparse solver gives up on
them.

## Fix

The pfdcp decks set `.option chgtol=1e-17 klu rshunt=1e10` and a maximum step of 5 ps (10 ps for the
window sweep). KLU alone then failed the operating point of the pump and its bias at ff, and with the ring in the
deck a 1 TOhm shunt was not enough at ff. The 10 GOhm shunt on every node gets both operating points
through. It adds at most 0.1 nA onto vctl and vz together, against the 20 nA leakage limit.

With these settings, edge times agree with a 2 ps, chgtol=1e-18 run within 0.1 ps and the static
phase error within 0.1 ps (tt, schematic, seed 1), at less than half the CPU time. A run at 1 ps
maximum step and default tolerances also completes but costs about four times as much.
