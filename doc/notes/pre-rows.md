# Precharge: rows for the pre bench

Bench pre had no row, so signoff never ran it. The project's configuration now holds its three
figures with bounds from the plan, and signoff runs it at every corner.

| Row | Figure | Bound | Where the bound comes from |
|---|---|---|---|
| pre_error | err_abs_mv | at most 8.3 mV | the plan gives precharge overshoot and ring start 1 % of the preset error budget, which is 8.3 mV at the plan's steepest gain (1.2 f per volt) |
| pre_time | time_ns | at most 45 ns | precharge's share of the plan's 525 ns lock-time budget |
| pre_leak | leak_na | at most 10 nA | the plan's limit for pre switched off, at ss |

Note that the ring's measured gain in its top band is steeper than the plan's 1.2 f per volt. The
datasheet gives band 7 7.93 GHz/V at tt (bench ring), about 1.6 f per volt near 5 GHz, where 8.3 mV
is about 1.3 % of frequency. The
preset row itself is judged end to end in bench preset, so this row only bounds the stage's share.

| Corner | err_abs_mv | time_ns | leak_na | ladder_ua | cpu_s |
|---|---|---|---|---|---|
| tt | 0.49 | 28.73 | 0.103 | 20.03 | 72.7 |
| ss | 0.68 | 41.92 | 1.64 | 15.85 | 96.6 |
| ff | 1.41 | 18.09 | 0.122 | 26.30 | 71.4 |

These are schematic figures from `signoff sim signoff/pll.toml pre --corner C` (runs pre_tt, pre_ss
and pre_ff of this change), equal to those in pre-quarter-taps.md within 0.01 ns and 0.01 mV. The
bench now prints its ngspice CPU (cpu_s). The slowest run is v5 from 0.19 V at ss, 3.1 ns inside its
bound.
