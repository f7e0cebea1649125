# Watchdog clock in the flow's constraints

## Failure

flow/constraint.sdc clocked wdog_clk at 2000 ps, while the watchdog's ring runs at about 0.99 GHz at
ff. The logic's watchdog counter and its synchronizers were timed at half their fastest rate, so the
flow's setup slack on that domain meant nothing at ff.

## Fix

wdog_clk was first constrained at 1013 ps, the watchdog's period at ff from the div bench (0.9868 GHz,
schematic, 041572c). That left 0.4 ps between the constraint and the measured 1013.4 ps, so it is now
950 ps, and the project's row wdog_fast holds the watchdog's period at 950 ps or more at every corner
(bench div). The flow still meets its rows at 950 ps: no violation, worst setup slack 347.5 ps and
worst hold slack 14.1 ps (`signoff sim signoff/pll.toml flow` on 7bf376d). In the clean-clone CI of
a6ea24a, at 1013 ps, they were 408.3 and 10.2 ps.
