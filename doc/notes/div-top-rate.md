# Divider: counting at the ring's fastest rate

## What was wrong

Bench div clocked the divider at a fixed table of top rates (5.4, 3.9 and 5.4 GHz at tt, ss and ff),
while the ring in its fastest band reaches 5.64, 4.65 and 6.39 GHz at vctl = 0.50 V (bench ring,
fmax_ghz), and the loop can drive vctl higher than that. No row named a figure of the bench, so
signoff never ran it, and the only divider runs that signoff made were at N = 15 (all three p bits
high).

## What the bench does now

The fastest clock that the loop can give the divider is the ring in band 7 at the pump's upper
compliance. The bench finds that rate at the corner in two short runs before it clocks the divider.

1. A DC sweep of one pump with its own cpbias for each code in pll_ctrl's table, held sourcing,
   from 0.35 V (scaled with vdd) to vdd. The compliance of a code is the highest vctl at which its up
   current is still within 10 % of its value at the start of the sweep. The highest over the codes is
   taken, since a lower code loses less across its switches and holds its current further up.
2. The ring in band 7 with vctl held there, loaded as in bench ring (the divider in reset and the
   output buffers cleared), started from its stopped operating point and timed over 1.2 ns after
   1.3 ns.

The band plates settle slowly after the ring starts. At ss, band 7 and the compliance above, a run
of 8 ns from zero (uic, as bench ring starts) read 4.594 GHz at 1 ns and was still rising at 4.611
GHz at 7.4 ns, and a run from the stopped operating point read 4.768 GHz at 0.8 ns and fell to 4.616
GHz at 7.3 ns. The plates settle with a time constant of about 5 ns towards about 4.615 GHz, so a
short window read from zero is up to 0.5 % slow, and read from the operating point it is fast. The
bench therefore starts from the operating point, which clocks the divider slightly above the ring's
top (0.8 % at ss), and fails if the ring speeds up between the two halves of its window.

Eight dividers then run on a clock at that rate, held low before it starts as the stopped ring holds
p0. Each ratio runs for its release count and two whole periods. Ratios 8 to 11 have their own
deck, which stops earlier. A second sweep at 2 GHz holds the clock high before it starts and runs
ratios 8, 9, 10, 12 and 15 (no cell, each cell alone and every cell swallowing) for their release
count and one period. The power run (N = 15 at 3.75 GHz, and the watchdog) ends after three
feedback edges and takes the divider's power over the one whole period between the last two.

| Corner | Compliance, code 6 and 7 (V) | Top rate (GHz) | p0 swing (V) | ratio_errors | rst_delay_errors | First edge, top rate (ps) | First edge, 2 GHz (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.5471, 0.5442 | 5.859 | 0.006 to 0.697 | 0 | 0 | -133.0 | -211.8 |
| ss | 0.4857, 0.4820 | 4.651 | 0.008 to 0.651 | 0 | 0 | -164.9 | -199.6 |
| ff | 0.5998, 0.5972 | 6.853 | 0.007 to 0.736 | 0 | 0 | -116.3 | -220.3 |

Every period of every ratio was exactly N at both rates. The first-edge error is the same within
0.1 ps at every ratio of a sweep. At the top rate it is the divider's delay less a whole period,
since the clock starts with a rise, and at 2 GHz the delay less half a period. The delay is about
38 ps at tt, 50 ps at ss and 30 ps at ff.

| Corner | power_uw | wdog_ghz | wdog_period_ps | wdog_power_uw | cpu_s | Step of the 2 GHz sweep |
|---|---|---|---|---|---|---|
| tt | 9.37 | 0.5092 | 1963.9 | 8.31 | 150.7 | 5 ps |
| ss | 8.13 | 0.2768 | 3612.4 | 4.92 | 172.5 | 5 ps |
| ff | 11.44 | 0.9868 | 1013.4 | 14.58 | 171.8 | 3 ps |

All figures are schematic, from `signoff sim signoff/pll.toml div --corner C` (runs div_tt5,
div_ss5 and div_ff5 of this change). The divider's power is the same as in div-first-edge.md at all
three corners, and at tt the first version of this bench, with the longer power run, gave the same
watchdog figures.

## CPU

The first version, with every ratio for two periods at 2 GHz (2 ps steps) and the old power run,
took 439 s at tt. Measured on its decks at tt: the top sweep took 164 s at 1 ps and 102 s at 2 ps,
with every feedback edge within 0.19 ps of the 1 ps run, and the 2 GHz sweep 98 s at 5 ps against
about 220 s at 2 ps. The bench now takes 151 to 173 s a corner, of which the pump sweep and ring run
take about 14 s, the sweeps 112 to 132 s and the power run 25 to 28 s. These runs shared a fully
loaded machine (load average about 8). An earlier state of the bench, with the ring started from
zero and three spare cycles in each sweep, took 149, 161 and 173 s at tt, ss and ff on a quieter
machine (runs div_tt2, div_ss and div_ff2) and 160, 180 and 191 s fully loaded (div_tt3, div_ss3
and div_ff3), 7 to 12 % more for the same decks.

## Low sweep stalls at ff

At ff the 2 GHz sweep stopped on "timestep too small" at the clock driver's first inverter (clk1)
with a maximum step of 5 ps, and also at 4 ps, at 5 ps with chgtol=1e-16, with gear, and with 1 kOhm
between the pulse source and that inverter. It ran at 3 ps (59 s) and 2 ps (80 s). The bench now
repeats a stalled sweep at the next smaller step (5, 3, then 2 ps at 2 GHz; 2, then 1 ps at the top
rate) and fails if it stalls at every step. The step of the run that finished is printed.

## What is not covered

The divider is clocked from the two-inverter driver, not from the ring's p0, so its input edges
are sharper than the ring's. The divider's restore inverter and gated clock drive the 2/3 cells in
both cases. No mismatch is drawn. The bench does not search for the divider's own highest rate, so
its margin above the top rate is not known.

## Rows

signoff runs a bench at every corner only for a [[spec]] row that names one of its figures, and a
[[goal]] can bound only a figure that a check has already made (the spec check makes only spec.ROW).
The bench's figures are therefore held by the project's own rows in signoff/pll.toml, each with a
bound from the plan or from the logic that the figure serves.

| Row | Figure | Bound | Where the bound comes from |
|---|---|---|---|
| div_count | ratio_errors | at most 0 | every period exactly N |
| div_release | rst_delay_errors | at most 0 | the first feedback edge follows the Nth clock edge after reset |
| div_power | power_uw | at most 500 | the divider's 0.5 mW in the plan's power budget at 3.75 GHz |
| wdog_fast | wdog_period_ps | at least 950 | the period at which flow/constraint.sdc times the loss-of-reference detector |
| wdog_slow | wdog_period_ps | at most 4000 | one reference period, the time between toggles of the halved reference |
| wdog_power | wdog_power_uw | at most 50 | the plan's watchdog budget |

The watchdog samples the halved reference and flags a loss after 8 of its cycles without a toggle.
With a period under 4 ns it sees every toggle, and with one over 0.5 ns (8 cycles longer than a
toggle interval) it never flags a running reference, so wdog_fast (the timing of the logic) is the
tighter bound at the fast end. The flow timed the detector at 1013 ps, the ff period itself, which
left 0.4 ps. The SDC now times it at 950 ps, which leaves 63 ps (6.3 % of the period) at ff for the
mismatch that bench div does not draw. `signoff sim signoff/pll.toml flow` with the SDC at 950 ps
(run flow of this change, routed layout with extracted parasitics) gives no routing violation, a
worst setup slack of 347.5 ps at the slow corner (from return_count[1] to return_count[3] on the
watchdog clock, against 398.3 ps at 1013 ps in doc/logic.md) and a worst hold slack of 14.1 ps at
the fast corner (from last_dir[2] to last_dir[1]), in 432.8 s of CPU.
## The settling check on the scaled ring

On the scaled ring the bench stopped at tt and ss in the clean-clone CI of 090585b with "the ring
speeds up from 5.8835e+09 to 5.8835e+09 Hz in its window": the second half of the window read 2e-5
faster than the first, at the resolution of the edge times, and the check refused any rise at all.
It now allows a rise of 0.1 % (SPEEDUP_ALLOWED) and clocks the divider at the faster of the whole
window and its second half. `signoff sim signoff/pll.toml div` then gave 5.8835 GHz at tt and 4.6574
GHz at ss with no ratio or release error (schematic, 166 and 170 s of CPU).
