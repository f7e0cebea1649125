# logic: sequencer ran for two edges after an outage

## What failed

In a run of 24 retargets, each cut by an outage at a random point (case lor_random), the ring
enable was set once and cleared once while the watchdog still flagged the loss of reference. The
loop was started with its PFD held and vctl frozen.

## Cause

The loss-of-reference flag reached the reference domain through a plain two-stage synchroniser.
When the reference returned, its first two edges still saw no loss of reference, so the state
bodies ran on a loop that the detector held. STOP could load band and pump code, CONVERT could
sample the answer of an aborted conversion, EVAL could write the band table and cal_fail from it,
and PRECHARGE could start the ring.

## Fix

A flip-flop (lor_early) is now set asynchronously by lor_wdog and cleared by the next reference
edge, and the main part is frozen while it or the synchronised flag is set. The first edge after an
outage therefore finds the main part frozen. While frozen, no state body runs and no write is
served, and the sticky lor bit, lock and the register port are still handled. lor_early also takes
the raw reset as a set, so it is known in reset and clears on the first edge after release, one edge
before the main part leaves reset. When lor_wdog falls, the synchronised flag is already set, so a
set released close to an edge cannot reach the sequencer on its own. The path from lor_wdog to the
set pin crosses the asynchronous clock groups and is not timed.

The first attempt set the two synchroniser flip-flops themselves asynchronously, next to their
reset. The synthesis front end of the flow (yosys-slang) refuses a flip-flop with two asynchronous
controls, and folding both into one asynchronous load of lor_wdog left two cells that the flow's
flip-flop mapping could not place on the kit's set-and-reset flip-flop.

The testbench now asserts in every case that band, code, p, sel and ring_en never change while
lor_wdog or the reference domain's flag is set. On the logic before the fix, lor_random failed
those 2 checks. On the fixed logic it passes, with every other case.
