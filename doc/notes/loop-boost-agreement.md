# Loop: model agreement of the boosted settling run

## What failed

With the acquisition boost in the settling run, the real-number loop on the same fit and boost
departed from the run by 21.4 % of the step at tt (settle_step_err_pct, the step being the run's
largest edge error of 247 ps), over the 20 % of model_agreement. It was 13.6 % at ss and, after the
start was read right (below), 15.1 % at ff. The lock run's comparison gave 7.2, 4.6 and 1.8 %.
All figures are from `signoff sim signoff/pll.toml loop` at each corner (schematic).

A first run at ff gave 51 %. That run's first feedback edge came 151 ps before the first judged
reference edge, so the down pulse had pulled vctl 13.5 mV down by the time the bench read the
start there, and the real-number loop started from that level and took the whole pulse again.

## Cause

The start is a bench error. The filter's start is now read 0.1 ns before the earlier of the first
reference and feedback edges (`tests/test_loop.py` checks both orders).

The miss at tt comes from the pump at the boost's code 28. Per reference edge of the tt run, the
filter's charge (C1 dvz + C2 dvctl) against the pump's DC current (81.2 uA at 0.347 V) times the
edge error was 0.95 at 240 ps, 0.91 at 160 ps and 0.86 at 55 ps, and near zero error the run still
lost about 0.3 fC a cycle. The pump's DC sweep at code 28 gives 80.4 uA up and 82.0 uA down at that
vctl, which accounts for about a third of that loss through the detector's 62.5 ps reset overlap.
The real-number loop takes each code's mean DC current with no mismatch, as the model bench fits
it, so it corrects faster than the run. Rerun on the tt run's parameters, it gave 15.0 % with the
code-28 current scaled by 0.93, and 19.9 % with a mismatch of -2 % on every code.

## Fix

None in the bench, which takes the pump as the model bench measures it. The row stays missed at tt
until the model carries the pump's charge per pulse at each code (and its up and down currents
apart), or the pump delivers its DC current in a pulse. The lock run, at code 7 without the boost,
shows the same effect much smaller (charge ratios 0.87 to 1.17 against the pump's current).

## Closed

The pump's boost bank now has its own switches (cp-boost-bank.md). In the settling run at tt on that
pump, the filter took 0.96 to 1.00 times the DC current at code 28 times the edge error over the
boosted cycles, so the pump's charge per pulse is no longer the difference, and the bench keeps the
DC sweep. The rest of the miss came from the settling run's oscillator, which lagged the fitted curve
under the pump's ripple (loop-settle-oscillator-rate.md). With that fixed and every key of the
real-number loop measured at the corner (loop-step-run-keys.md), settle_step_err_pct is 2.43 % at
tt, 3.55 % at ss and 2.37 % at ff, and step_err_pct, the worse of the two runs, is 7.38, 3.69 and
2.37 % (the runs of loop-settle-oscillator-rate.md).
