# Unmet rows and their attempts

Each row below was unmet when its attempts were made, and stood in signoff/pending. An attempt is a design
change made to meet the row and run on its bench. Rows met since stay here as the record: lock_typical
since its third attempt, lock_time since its sixth, preset_error at ff and the loop bench's CPU
since the CI of a6ea24a, and jitter since its second attempt. No row of the specification is unmet
in the CI of d8ee855; the stretch row lock_time_stretch (300 ns) is.

| Row | Attempt | What was tried | Result |
|---|---|---|---|
| lock_typical | 1 | two-run loop bench, settling run of 80 cycles from a 5.1 % preset | the run exceeded its 40-minute limit at tt on a loaded machine |
| lock_typical | 2 | settling run cut to 55, then 30 cycles, to fit the CI time | ends before the loop settles (see loop-settling-length.md) |
| lock_typical | 3 | pfd, obuf and pre at 120, 114 and 63 devices, oscillator and divider as one block emitting fb, 90-cycle settling run | met at tt: 8.99 ps over the last 20 cycles, settled after 237 ns (signoff sim, schematic) |
| jitter | 1 | ring as built, estimate from impulse sensitivity and .noise | 8.3 ps, ring 7.2 ps; 7.39 ps in the CI of a6ea24a (ring devices 6.06, control path 4.03, estimate), on the cells and noise bench of that commit; the ring itself was not redesigned for noise |
| jitter | 2 | ring cells and bias at six times their fins, header and control device at twice the minimum length or more; kicks started on the settled ring and checked for linearity, flicker weighted by the sensitivity's DC part | met: 2.07 ps at tt in the CI of d8ee855 (estimate; ring cells 0.84, ring bias 1.23, filter resistor 1.29 ps), under the 4 ps stretch, with the loop at 1.55 mW (doc/notes/ring-noise-scaling.md, doc/notes/noise-kick-linearity.md) |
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
| loop bench CPU | 5 | start from the main ring's own staircase (no replica sweep), watchdog out of the lock run, settling run on its oscillator at the ring's rate and the sparse solver, ten-cycle lock run | met: 533 s at tt, 491 s at ss and 563 s at ff in the CI of a6ea24a, where the whole signoff run took 86 minutes of CPU and 16 minutes of wall time |
| preset_error at ff | 2 | the conversion started from its operating point at 1 GOhm, held by .ic, fwin's stack nodes tied in reset | met: 6.31 % at tt, 6.01 % at ss and 8.49 % at ff in the CI of a6ea24a (doc/notes/fdc-ff-start.md) |

## Loop bench CPU

Three attempts left the loop bench over its 20 minutes a corner, with CPU time on this host moving
by about a third from run to run. The fifth attempt took the replica sweep and the conversion out of
the loop bench's start, since bench preset runs both, and the start now needs only the main ring's
staircase at the ladder levels in each band the search visits (121 to 141 s). In the CI of a6ea24a
the lock run of ten cycles was the largest part, 221 to 296 s a corner.
