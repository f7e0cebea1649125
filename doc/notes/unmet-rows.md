# Unmet rows and their attempts

Each row below is unmet on the last run and is listed in signoff/pending. An attempt is a design
change made to meet the row and run on its bench. lock_typical has been met at tt since its third
attempt, and its rows stay here as the record. The loop bench's own CPU time is kept the same way.

| Row | Attempt | What was tried | Result |
|---|---|---|---|
| lock_typical | 1 | two-run loop bench, settling run of 80 cycles from a 5.1 % preset | the run exceeded its 40-minute limit at tt on a loaded machine |
| lock_typical | 2 | settling run cut to 55, then 30 cycles, to fit the CI time | ends before the loop settles (see loop-settling-length.md) |
| lock_typical | 3 | pfd, obuf and pre at 120, 114 and 63 devices, oscillator and divider as one block emitting fb, 90-cycle settling run | met at tt: 8.99 ps over the last 20 cycles, settled after 237 ns (signoff sim, schematic) |
| jitter | 1 | ring as built, estimate from impulse sensitivity and .noise | 8.3 ps, ring 7.2 ps |
| preset_error | 1 | composed bench, replica search and one conversion | 7.6 % at tt, 6.4 % at ss, no operating point at ff |
| bw_low, bw_high, phase_margin, lock_time | 1 | code table from measured Kvco at tt and ss | met at tt and ss, no operating point at ff |
| preset_error, half the limit | 1 | second conversion on the midpoints and a precharge to quarter taps; each seed's precharge stage with mismatch, from both ends | 6.54 % at tt on seeds 1 and 2 (7.66 % before), 7.25 % at tt and 5.99 % at ss in the CI of 3639c92 with the calibration's band probes; 9.72 % at tt and 6.61 % at ss on the full sweep of eight seeds (doc/preset_sweep.md), set by replica mismatch |
| lock_time | 2 | the real-number loop around the logic, fitted at the corner, replicas 5 % fast and slow | 562 ns at tt, 730 ns at ss: ratio 14 calibrated into the top of band 6, where the ring's gain is half |
| lock_time | 3 | calibration converts once more in the next band for a bracket in a band's top interval | 430 ns at tt, 514 ns at ss (bench model, model) |
| lock_time | 4 | acquisition boost of a fixed 48 cycles, judged with the replicas off so that the worst start is 10 % fast and 10 % slow | 394 ns at tt, 614 ns at ss (ratio 11 calibrated to the top of band 5), 362 ns at ff (hand runs of bench/model.py, model) |
| lock_time | 5 | ratio 11's pump code from 7 to 10, then a fixed boost of 64 cycles | 430, 454 and 426 ns at tt, ss and ff (Icarus runs on the hand runs' fits, model); overtaken by the logic's clean-run end of the boost and its new probe rule |
| lock_time | 6 | the logic's clean-run end of the boost and probe rule, with CODE_TABLE chosen again | met: 422 ns at tt, 406 ns at ss and 370 ns at ff (signoff sim of bench model, model; doc/notes/model-lock-time.md) |
| loop bench CPU at tt | 1 | two-run form, settling run of 30 cycles | about 65 to 70 minutes against the 20 asked |
| loop bench CPU at tt | 2 | lean pfd, obuf and pre, fb-only oscillator block, cheaper preset deck | 41 minutes (2475 s, signoff sim at tt): preset deck 14, fit 2, settling run 13, lock run 13 |
| loop bench CPU at tt | 3 | settling run on an event-driven oscillator at a 20 ps step, logic loads on the nets to the logic, lock run of five cycles from the second reference edge | 24 minutes in CI of 4be9f28 (1452 s at tt, 1317 s at ss): replica sweep 1.8, conversion 9.3, fit 1.6, settling run 6.6 (100 cycles), lock run 4.4; 18 minutes (1066 s at tt, 977 s at ss) in CI of 0dcbd9f with the same loop bench; 33 minutes (1995 s) in a signoff sim at tt with ss, ff and other runs at once |
| loop bench CPU | 4 | preset from the replica frequencies with no conversion, settling run from the release | 1329 s at tt, 1147 s at ss and 1518 s at ff in the CI of 3639c92, where the lock run now starts a reference period earlier and the ff ring decks run at 2.5 ps |

## Loop bench CPU after three attempts

The loop bench's time is not reliably under the 20 minutes a corner. The same bench took 24
minutes at tt in one clean-clone CI run and 18 in the next, since CPU time on this host moves by
about a third from run to run; the breakdown below is from the first. Its preset deck
runs one conversion of the flash converter on transistors: five replica rings, their window
counters, ten integrators, five comparators and the timer, 1784 devices for 22 ns. The five rings at
3.75 GHz run at their own phases, so their edges set the step for the whole deck (about 7400 points
at the 3 ps maximum step, 6150 at 4 ps, and runs at 6 and 10 ps stopped on a time step too small
with no saving up to that point). With the replica sweep that picks its band, the preset deck took
12 of the 24 minutes in CI. The closed-loop part (fit, settling run and lock run) took the other 12.
The cuts still seen on the closed-loop side come to about 3 minutes in that run: the watchdog
out of the settling run (it shares only the ideal supply with the loop there) with a 50 ps step,
about 2 minutes, and a lock run of four cycles that starts on the first reference edge, about 1.
They were not taken: against the 4.2 minutes over in that run they would not meet the row, and the
run-to-run spread is larger than what they save. The row stays in signoff/pending until the whole
specification is built.
