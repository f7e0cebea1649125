# Noise bench CPU time

## What failed

With the kicks at a 1 ps step, a check group on each kicked node and a 6.5 ns lead-in, the noise
bench took 462 s of CPU at tt (920ec0c with the cubic crossings, `signoff sim signoff/pll.toml
noise --corner tt`), against the plan's 8 minutes (480 s) for the bench. After the first cut below
it took 385 s at tt and 384 s at ss (23929c1), but 477 s and 483 s on b870a34 with about three other
simulations running on the machine, where every step took 20 to 25 % more CPU than before.

## Cause

The ring's decks cost about 5 s of CPU for each simulated ns at 1 ps (about 420 devices with the
divider and output buffers as load), and the kick run was 52 to 62 ns of that. The band search and
the curve ran the model bench's `ring_frequencies` with its default bound of 0.6 GHz, meant for
band 0 at ss, so every vctl level was held for 2.75 ns, 68 s in all.

## Fix

| Part | Before | After |
|---|---|---|
| band search and curve | each level held 0.25 ns and 1.5 periods at 0.6 GHz | 1.5 periods at 0.4 of the target, 1.5 GHz |
| kicks on p0 | 20 and 4 checks | 16 and 4 checks |
| kicks on each header rail | 12 and 3 checks | 6 and 3 checks |

A band whose frequency falls under the bound fails the run, since the level then holds fewer than
three crossings. Fewer kicks cost some resolution of the sensitivity. Recomputed from one run's kicks
with every other one left out, twelve kicks on the rails cut to six moved rj_ring_ps from 2.378 to
2.368 ps at tt (e1e51f8), twenty on p0 cut to ten moved it from 2.366 to 2.265 ps, and eight on the
rails cut to four moved rj_header_ps from 1.340 to 1.260 ps (b870a34).

On 66dd59b the bench took 386 s of CPU at tt, 391 s at ss and 421 s at ff, with one or two other
simulations on the machine. At tt:

| Step | CPU (s) |
|---|---|
| band search and curve (4 ps, gear) | 51 |
| free run (7.1 ns at 1 ps) | 43 |
| kicks (43 ns at 1 ps) | 260 |
| ring devices' .noise (240 bias points) | 11 |
| detector and divider (run, .noise, capacitance) | 21 |
| pump and vco_bias | 1 |

The kick run is most of it. Below this, the next steps would be fewer check kicks or a kick run
that starts from the free run's state instead of repeating its lead-in.
