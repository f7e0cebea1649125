# Loop: the settling deck lost its operating point with the boost pump

## What failed

With the pump's separate boost bank and the filter's boost path from main, the settling run at tt
stopped before its first time point with `Transient op failed, timestep too small`. ngspice found
singular matrices at `xcp.pk4`, `xcp.px4` and inside pre, and dynamic gmin stepping, true gmin
stepping and source stepping all failed, in `signoff sim signoff/pll.toml loop --corner tt` on
02bbb13 with the step run's keys of loop-step-run-keys.md.

## Cause

It is the failure that bench pfdcp met on its static-phase deck (pfdcp-operating-point.md). Newton's
method does not find the operating point of these decks with the KLU solver once the pump carries
its boost bank. Nothing floats: the same deck, unchanged but for the solver, converges.

## Fix

The settling deck runs on ngspice's default sparse solver. A copy of the failing deck, run by hand
for 60 ns at tt, converged and took 26.1 s of CPU, which is 0.43 s a simulated nanosecond against
0.39 s for the whole settling run on KLU with the earlier pump (88.5 s for 56 cycles). The lock deck,
with every block on transistors, still finds its operating point on KLU (after dynamic gmin stepping),
so it keeps KLU. The two hand runs are not part of the repository.
