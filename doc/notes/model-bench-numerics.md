# Simulator settings of the model bench

## What failed

Three runs of the model bench stopped in ngspice before they gave a figure:

| Deck | Message |
|---|---|
| loaded ring, trap at 5 ps | time step too small, on the ring's enable net |
| loaded ring with the divider running, gear or trap at 5 ps | time step too small, on a static net |
| DC sweep of the pump at every code | singular matrix at a gate of an unused bank unit |
| ring staircase, 2 ns a step | one edge in the window, when band 0 ran at 1.0 GHz at 0.20 V |
| loaded ring at ff (-40 C), band 4 | operating point not found: gmin and source stepping fail, every node nan |

## Cause

The running TSPC divider and the static enable and reset nets make the time step collapse at a 5 ps
limit, while the same decks run at 2 ps. At DC the gates of the switched-off bank units float. A 2 ns
step less 0.7 ns of settling leaves 1.3 ns, under two periods of a 1 GHz ring.

## Fix

The bench holds the divider in reset. Its input stage still switches on the ring's p0, so the ring
sees the same load, and only the cells behind it stay quiet. Every ring and pump deck carries a 1
TOhm shunt on each node (under 1 pA), and the ring sweep runs gear at 5 ps. To keep the coarse step
honest, the band that holds 3.75 GHz is run again at the level nearest its lock point with trap at 1
ps, and the bench fails if the two differ by more than 3 %. They differed by 1.1 % at tt and 2.4 %
at ss near 3.9 GHz, which moves Kvco, and with it the bandwidth, by about as much. A finer sweep
would cost about 2.5 times the CPU time and break the 20 minutes a corner. The failure at ff is not
mended yet, so the bench gives no figure there. The enable input is
driven through two kit-sized inverters rather than a resistor. Each step of vctl now lasts 2.8 ns
and is measured after 0.6 ns, which leaves two periods down to 0.9 GHz, and the sweep covers 0.20 to
0.50 V in 50 mV steps.

The staircase has since changed, and covers 0.20 to 0.55 V in every band with holds set from the
band below (doc/notes/model-ring-sweep.md). The 4 ps gear step and the check against trap at 1 ps
are as above.

