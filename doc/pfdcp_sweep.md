# Static phase error over the mismatch seeds

The detector-and-pump bench drives pfd with ref and fb at 250 MHz, fb 10 ps early in one cycle and
10 ps late in the next, and integrates the pump's current into vctl, which a source holds at 0.20,
0.35 or 0.50 V. The offset at which the net charge per cycle is zero is the static phase error, and the
row static_phase holds its worst magnitude to 20 ps at ss. The pump runs at code 12, with the ring
and the precharge stage on vctl, both switched off. Every device draws its threshold offset from
the seed and its path, so a seed gives each device the same draw in every run.

CI runs seeds 1 and 2. The full sweep is `make sweep-pfdcp`, which runs
`PFDCP_SEEDS=1-10 signoff sim signoff/pll.toml pfdcp --corner ss` (schematic).

## ss (0.665 V, 125 C), cells of 5cf008c

These cells carry source and drain junction geometry on every device (doc/junctions.md). The sweep
ran on commit 6676f40, whose cells and pfdcp bench are those of 5cf008c, with
`PFDCP_SEEDS=1-10 signoff sim signoff/pll.toml pfdcp --corner ss --out build/runs/sweep8/pfdcp_ss`
(schematic). That is the command of `make sweep-pfdcp` with its own output folder.

Static phase error (ps) and the dummy node's offset from vctl with the pump idle (mV) at each
control voltage, and the window thresholds W and 2W (ps, the smaller of the two sides).

| Seed | spe_ps at 0.20 V | 0.35 V | 0.50 V | vdm_mv at 0.20 V | 0.35 V | 0.50 V | w_ps | w2_ps |
|---|---|---|---|---|---|---|---|---|
| 1 | -4.16 | 0.65 | 4.39 | 9.3 | 4.7 | -3.2 | 81 | 168 |
| 2 | 0.53 | 2.96 | 4.44 | 12.1 | 8.5 | 1.6 | 81 | 168 |
| 3 | -5.87 | -0.79 | 1.30 | 14.9 | 8.3 | -0.1 | 81 | 168 |
| 4 | -6.34 | -3.96 | -3.53 | 13.2 | 8.5 | 1.3 | 81 | 168 |
| 5 | -10.81 | -6.74 | 0.43 | 14.9 | 10.5 | -1.6 | 81 | 168 |
| 6 | -2.80 | 0.95 | 2.48 | 10.6 | 5.9 | -0.5 | 81 | 168 |
| 7 | 4.05 | 5.51 | 9.75 | -0.7 | -2.2 | -9.6 | 81 | 168 |
| 8 | -2.38 | 1.48 | 7.23 | 5.1 | 3.0 | -4.9 | 75 | 162 |
| 9 | -0.92 | -1.78 | 2.36 | 9.4 | 7.6 | -1.6 | 81 | 168 |
| 10 | 2.40 | 3.17 | 9.74 | 3.0 | 2.8 | -7.0 | 81 | 168 |

Every seed holds the row, and no run failed. The worst is 10.81 ps, at seed 5 and 0.20 V, where
vdm sits 14.9 mV above vctl. Over all seeds the bench printed:

| Figure | Value |
|---|---|
| spe_ps | 10.81 |
| mismatch_pct (0.20 to 0.50 V) | 6.194 |
| mismatch_nom_pct | 1.163 |
| vdm_mv | 14.9 |
| leak_na | 2.434 |
| pre_leak_na | 2.186 |
| kpd_ua (mean) | 31.3 |
| w_ps, w_ps_max | 75, 87 |
| w2_ps, w2_ps_max | 162, 174 |
| boost_ratio_pct | 3.183 |
| boost_iu_pct | 9.172 |
| step_ns | 2.69 |
| cpu_s | 1109 |

### Against the cells of a619afb

The same sweep on the cells of a619afb gave a worst of 9.465 ps (seed 5, 0.20 V), W of 69 to 75 ps,
2W of 144 to 150 ps, step_ns 1.6 and 902 s of CPU. Between the two, the junction geometry went onto
every device and the ring's bank and fixed load changed (the ring sits on vctl here, held off). The
pump's DC figures did not move: vdm, mismatch_pct, mismatch_nom_pct and boost_iu_pct are the same to
the digits printed, and leak_na went from 2.412 to 2.434 nA. What moved is timed. The static phase
error moved positive by 0.2 to 4.7 ps at 29 of the 30 points, most at 0.50 V (seed 10 from 5.00 to
9.74 ps, seed 8 from 2.68 to 7.23 ps). Seed 5 at 0.20 V moved 1.35 ps the other way and is now the
worst. W grew by 6 to 12 ps and 2W by 18 to 24 ps, and the pump takes 2.69 ns instead of 1.6 ns to
settle within 1 % after a code step. We expect the junction load on the detector's gates and the
pump's switch nodes to be the cause, but no run separates it. No row bounds W or step_ns, and
static_phase keeps 9 ps of margin.

## ss, cells of 8b901a9

The same sweep on the cells before the pump was sized for matching (bench of 2342184, which only
adds the draw selection), for comparison.

| Seed | spe_ps at 0.20 V | 0.35 V | 0.50 V | vdm_mv at 0.20 V | 0.35 V | 0.50 V | w_ps | w2_ps |
|---|---|---|---|---|---|---|---|---|
| 1 | -5.37 | -2.63 | 2.52 | 16.8 | 10.9 | -4.6 | 69 | 144 |
| 2 | -0.24 | 1.73 | 4.53 | 7.6 | 2.0 | -4.7 | 69 | 144 |
| 3 | -5.62 | -2.13 | 2.93 | 19.1 | 10.6 | -4.5 | 75 | 144 |
| 4 | -11.39 | -9.12 | -5.48 | 33.6 | 28.3 | 7.0 | 69 | 144 |
| 5 | -13.10 | -10.64 | -1.66 | 35.4 | 31.3 | -0.4 | 69 | 144 |
| 6 | -1.26 | 1.67 | 4.47 | 5.7 | -2.5 | -7.4 | 75 | 150 |
| 7 | 6.65 | 7.88 | 12.16 | -22.4 | -32.9 | -31.1 | 75 | 144 |
| 8 | -2.29 | -0.97 | 4.75 | 1.9 | 0.7 | -10.7 | 69 | 144 |
| 9 | -3.17 | -3.54 | 2.66 | 8.9 | 9.2 | -7.6 | 69 | 144 |
| 10 | 3.13 | 2.00 | 9.09 | -9.0 | -7.1 | -20.5 | 69 | 144 |

The worst was 13.1 ps (seed 5, 0.20 V), with mismatch_pct 11.6, vdm_mv 35.44, leak_na 2.435,
boost_iu_pct 12.71 and cpu_s 822.5. doc/notes/cp-static-phase-split.md splits this sweep between
the detector and the pump, and doc/notes/cp-matching.md describes the change.

The sweep has not been run at tt or ff.
