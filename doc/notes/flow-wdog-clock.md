# Watchdog clock in the flow's constraints

## Failure

flow/constraint.sdc clocked wdog_clk at 2000 ps, while the watchdog's ring runs at about 0.99 GHz at
ff. The logic's watchdog counter and its synchronizers were timed at half their fastest rate, so the
flow's setup slack on that domain meant nothing at ff.

## Fix

wdog_clk is constrained at 1013 ps, the watchdog's period at ff from the div bench (0.9868 GHz,
schematic, 041572c), and the flow still meets its rows: no violation, worst setup slack 408.3 ps and
worst hold slack 10.2 ps (bench flow on 041572c). If the watchdog cell changes, its period at ff from
the div bench sets this constraint again.
