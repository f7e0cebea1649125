# Ring bench: CPU time

## What failed

In the clean-clone CI of 3639c92 the ring bench took 525, 623 and 463 s of CPU at tt, ss and ff,
against the 5 minutes a corner it is planned for. On this machine, with other work running, the
same bench took 172, 212 and 182 s (`signoff sim signoff/pll.toml ring --corner CORNER` on 86203d3).

## Cause

Every band ran at a 2 ps step, although the slow bands run at a third of band 7's rate. Every level
was measured over 2.2 periods of a guess that was meant for the slowest band at the slowest level,
so band 7 at 0.50 V got about six periods where one would do. Each run also waited 1.2 ns after
the enable, 0.25 ns after each vctl step, and the power point ran 2 ns once or twice more.

## Fix

| Part | Before | After |
|---|---|---|
| step | 2 ps for every band | 88 points a period at a high guess of the band's top, at most 6 ps (2.5 ps at ff) |
| level window | 2.2 periods of a fixed guess, rising edges only | 1.6 periods of the band below as measured, rising or falling edges |
| start | 1.2 ns after the start of the run | one guessed period after the enable |
| settling after a vctl step | 0.25 ns | 0.15 ns |
| power point | 3.45 ns a try at 2 ps, power over the window | 1.65 ns a try at 3 ps, power over its whole cycles |
| loads | divider running, buffers out of reset | divider held in reset, buffers cleared with the gate closed |

A window of 1.5 periods always holds one whole cycle of p0, rising to rising or falling to falling,
so 1.6 periods of a guess that is lower than the real rate always gives a frequency. The band below
is such a guess because a band with fewer capacitors in runs faster at every level. A run whose top
gets fewer than 80 points a period fails. The loads are held in reset so that every node of the
deck has a defined level with the ring stopped. Their input stages still switch, and band 7 at tt
ran within 0.005 % of the rate it has with both loads running.

## Checks

Each change was checked on scratch copies of the bench's staircase deck (schematic) before the whole
bench was compared.

* Step: band 7 at tt at 0.50 V read 0.04 %, 0.12 % and 0.22 % under a 1 ps run at 2, 3 and 4 ps
  (88, 59 and 44 points a period). Band 0 at tt read within 0.03 % of 2 ps at 6 ps (96 points). At
  ff band 0 stopped on "timestep too small" at 6 ps, as the preset bench's replicas do above
  2.5 ps (rring-ff-step.md), so ff keeps to 2.5 ps.
* Settling: in the old bench's own waves at all three corners, every period that starts 0.11 ns or
  more after a vctl step reads within 0.02 % of the settled level (band 7 at ss is the slowest).
* Whole figures: `signoff sim signoff/pll.toml ring --corner CORNER` on 86203d3 (before) and on this
  change (after), schematic. Two runs after the change gave the same figures.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_ghz (ring_low) | 1.0698 | 1.0696 | 0.7149 | 0.7148 | 1.6660 | 1.6659 |
| fmax_ghz (ring_high) | 5.6404 | 5.6364 | 4.6584 | 4.6505 | 6.3869 | 6.3855 |
| overlap_pct (band_overlap) | 25.93 | 25.87 | 18.00 | 17.98 | 29.72 | 29.67 |
| window_margin_pct | 6.70 | 6.67 | 1.85 | 1.89 | 11.63 | 11.57 |
| window_worst_ratio | 13 | 13 | 10 | 10 | 12 | 12 |
| power_mw at 3.75 GHz | 0.2055 | 0.2059 | 0.1300 | 0.1306 | 0.3115 | 0.3124 |
| duty_pct | 48.95 | 48.97 | 49.09 | 49.12 | 48.68 | 48.70 |
| cpu_s | 172.2 | 70.4, 82.4 | 211.9 | 67.7, 80.3 | 181.7 | 79.7, 93.8 |

The frequencies agree within 0.1 % and the overlap and the window margin within 0.07 points, except
fmax at ss, which reads 0.17 % lower. That is the band plates settling after the start (see
ring-plate-settling.md): the new bench reads band 7 at 0.50 V about 3 ns after the start and the old
one about 6 ns after it. Band 7 at 0.50 V at ss settles at 4.6627 GHz after about 14 ns, so both
readings are under the settled rate, by 0.09 % and 0.26 %. The row is judged on the lower one.

After the change the sweep takes 62 to 87 s of CPU here and the power point 5 to 8 s
(`cpu_sweep_s` and `cpu_power_s`), more when the machine is busier. The CI run took 2.5 to 3.1 times
what the old bench took here, so a corner should take about 200 to 290 s in CI. That is an estimate
until CI runs it.
