# Output buffer bench: CPU time

## What failed

In the clean-clone CI of 3639c92 the obuf bench took 505, 438 and 523 s of CPU at tt, ss and ff,
against the 3 minutes a corner it is planned for. On this machine the same bench took 244, 240 and
257 s (`signoff sim signoff/pll.toml obuf --corner CORNER` on 86203d3). About half of it was the tuning
grid, sixteen rings for 3 ns at 1 ps, and most of the rest the gate run, 23 ns at 1 ps.

## Cause

Every run used a 1 ps step, and the grid ran every band at both ends of the control range, although
only the band whose middle rate is nearest 3.75 GHz is used. The gate edges came 1.2 ns apart,
about four and a half ring periods, where the synchroniser and the enable chain are done after two
and a quarter. The rate check ran 10 ns to let the vctl kick of the start die away.

## Fix

| Run | Before | After |
|---|---|---|
| grid | 8 bands at 0.20 and 0.60 V in one deck, 3 ns at 1 ps | the bands a bisection on the middle rate needs (3 of 8), 2 ns at 4 ps (2.5 ps at ff) |
| tuning point | 3 ns at 1 ps, measured from 1.2 ns | the same window at 2 ps |
| rate check | 10 ns at 1 ps, measured from 5 ns | 5 ns at 2 ps, measured from 3 ns |
| gate run | edges 1.2 ns apart, 1 ps | edges 3 periods and a sixteenth apart, 2 ps |

The middle rate of a band rises with the band, so the band nearest the target lies at the first
band whose middle reaches it or at the one below. `search_band` finds it by bisection and gives the
same band as the whole grid, which a test checks on 300 drawn tables. It fails if the measured
middles do not rise with the band. The tuning point keeps its window, because its rate sets the
final vctl at about 0.13 V a GHz, and the start's kick on vctl is still dying away during it.

The edge-count check ("the gate never opened fully"), which asked for 32 rising edges on every
output, failed with the shorter bursts (30 and 31 edges). It was replaced by a stricter one: every
opening of the gate must give every output at least one rising edge before the next opening.

At ff the grid stopped on "timestep too small" at 6 ps, as the ring cells' load devices do above
2.5 ps (rring-ff-step.md), so the grid runs at 2.5 ps there.

## Checks

* Gate run step: the tt gate deck of the old bench run again at 2 ps gave the narrowest pulse
  129.47 ps against 129.43 ps, the duty cycles within 0.01 points and the ring 0.02 % slower.
* Whole figures: `signoff sim signoff/pll.toml obuf --corner CORNER` on 86203d3 (before) and on this
  change (after), schematic. Two runs after the change gave the same figures. The tuned band is the
  same at every corner (6, 7 and 5).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring_ghz | 3.7200 | 3.7200 | 3.7211 | 3.7174 | 3.7485 | 3.7490 |
| min_pulse_ps (gate_pulse) | 129.43 | 129.45 | 122.70 | 122.84 | 130.79 | 130.78 |
| duty ck0 to ck270 (%) | 48.20 to 48.38 | 48.21 to 48.39 | 45.94 to 46.17 | 45.92 to 46.16 | 49.04 to 49.22 | 49.05 to 49.23 |
| offsets_open, offsets_close | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 |
| reset_clear_ps | 60.43 | 60.21 | 75.94 | 81.10 | 50.49 | 49.20 |
| reset_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s | 243.5 | 50.9, 53.9 | 240.3 | 47.9, 48.8 | 257.0 | 53.4, 52.6 |

The narrowest pulse is a steady high pulse, so it scales with the ring's period. At ss the tuning
landed 0.10 % slower, because the grid's rings now start in decks of two instead of sixteen, and
122.70 ps at the old rate is 122.82 ps at the new one, within 0.02 ps of the new figure. The other
corners agree within 0.02 ps as they are. reset_clear_ps is the time from the clear to the last
output edge, which depends on where in the ring's cycle the clear lands, and the clear now comes
at another time. Every clear still ends within 200 ps.

After the change the tuning takes 8 to 12 s of CPU here, the check 8 to 9 s and the gate run 31 to
35 s (`cpu_tune_s`, `cpu_check_s`, `cpu_gate_s`). The CI run took 1.8 to 2.1 times what the old
bench took here, so a corner should take about 90 to 115 s in CI. That is an estimate until CI
runs it.
