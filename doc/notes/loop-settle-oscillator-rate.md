# Loop: the settling run's oscillator lagged the fitted curve under the pump's ripple

## What failed

With every key of the real-number loop measured at the corner, the boosted settling run still
departed from the real-number loop by 17.7 % of its step at tt (settle_step_err_pct, step 237.3 ps),
close to the 20 % of model_agreement. The real-number loop came to a peak edge error of 203.4 ps on
edge 6, the run to 237.3 ps on edge 7.

## Cause

It was the settling run, not the model. The pump's charge per pulse matched its DC current: over the
boosted cycles of that run the filter's charge (C1 dvz + C2 dvctl) per reference cycle was 0.96 to
1.00 times the DC current at code 28 (84.78 uA up) times the edge error. The oscillator was not on
the curve, though. Integrating the fitted curve, divided by N, over vctl as the run saved it gives up
to 1.0040 cycles between two of the run's feedback edges in the boosted cycles, where there must be
exactly one, so the run's feedback ran up to 0.4 % slow while vctl carried the pump's ripple.

The oscillator was an XSPICE `d_osc` at f / N, so its half cycle was 2 ns long. Hand runs of the
`d_osc` alone showed how it integrates:

| Input on vctl | Maximum step | Cycles between feedback edges, by the curve |
|---|---|---|
| constant 0.3475 or 0.3550 V | 20 ps | 1.00000 |
| the tt run's vctl | 20 ps | up to 1.0040, and its edges within 2.2 ps of the run's |
| the tt run's vctl | 2 ps | the same within 0.00003 |
| a step of 15 mV 0.19 ns after a feedback edge | 20 ps | 0.99864 in that cycle, 1.00000 after |

After the step, the very next period was already the full new one (3.8908 ns), as if the new
frequency had run since the edge before. So `d_osc` takes the frequency that it reads at the end of
each half cycle for the whole of it. The pump's pulse raises vctl at each reference edge, and the
ripple then decays through R over the cycle, so the end of each half cycle reads a low frequency and
the oscillator runs slow. A finer step does not help.

## Fix

The settling run's oscillator now runs at the ring's own frequency, on the same table of the curve,
and an XSPICE `d_fdiv` divides it by N. Its half cycle is 133 ps at 3.75 GHz, as in the real-number
ring of the model, which reads its frequency once a ring half cycle too. The divider's gate opens a
quarter of a ring cycle before the ring edge that gives the first feedback edge, so the divider
counts from there as the real divider counts from its reset. The bridge that reads the gate's enable
now has a delay of 0.1 ps; it had ngspice's default of 1 ns, which the old deck's 2 ns of margin hid.

On the tt run's vctl the oscillator at the ring's rate gives 0.99997 to 1.00005 cycles between
feedback edges, and at four times the ring's rate 0.99999 to 1.00000, so the ring's rate is kept.
A copy of the new settling deck ran 60 ns at tt in 21.6 s of CPU against 26.1 s for the old one on
the same solver. The hand runs are not part of the repository.

## Results

From `signoff sim signoff/pll.toml loop --corner C` (schematic, with the settling run's oscillator
and divider behavioural) on f5771d2:

| Corner | Step (ps) | settle_step_err_pct | lock_run_step_err_pct | lock_err_ps | settle_ns | settle_boost_cycles |
|---|---|---|---|---|---|---|
| tt | 203.1 | 2.43 | 7.38 | 1.183 | 89 | 36 |
| ss | 84.4 | 3.55 | 3.69 | 7.486 | 41 | 20 |
| ff | 150.2 | 2.37 | 0.64 | 2.554 | 65 | 31 |

The earlier oscillator gave, at tt on the same start, 17.73 % and lock_err_ps 5.395, and at ss
10.69 % and 3.868 ps. lock_err_ps moved because the run's feedback now follows the curve. At ss the
error comes to -7.5 ps over the last judged edges, against -5.8 ps in the real-number loop.

doc/lock_tt.png is the settling run of the tt row above, drawn by bench/plot_lock.py.
