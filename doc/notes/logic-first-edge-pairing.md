# logic: steady_error pairs an edge the PFD never compares

## What failed

With the first fit at tt, the steady_error case of the logic bench failed: it saw a phase error of
1526.8 ps among the 200 comparisons in which the reference is held 70 ps behind the feedback.

## Cause

That fit took the divider of that time, whose first feedback edge came on the eighth ring edge at
N = 15, 1.5 ns after the ring started rather than about one reference period. The testbench paired
that edge with the reference edge that started the ring. pfd_en rises on that same edge, so the PFD
never compares it. The design was not at fault.

## Fix

The testbench pairs only edges that come while pfd_en is high. The case then reads -70.0 ps on all
200 comparisons, and every case passes on that fit (`python3 bench/logic.py`, model). The case is
unchanged otherwise, and the deliberate test bug tests/faults/logic_lol_on_win.patch still fails the
lol case.
