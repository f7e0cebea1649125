# Static phase error over the mismatch seeds

The detector-and-pump bench drives pfd with ref and fb at 250 MHz, fb 10 ps early in one cycle and
10 ps late in the next, and integrates the pump's current into vctl, which a source holds at 0.20,
0.35 or 0.50 V. The offset at which the net charge per cycle is zero is the static phase error, and the
row static_phase holds its worst magnitude to 20 ps at ss. The pump runs at code 12, with the ring
and the precharge stage on vctl, both switched off. Every device draws its threshold offset from
the seed and its path, so a seed gives each device the same draw in every run.

CI runs seeds 1 and 2. The full sweep is `make sweep-pfdcp`, which runs
`PFDCP_SEEDS=1-10 signoff sim signoff/pll.toml pfdcp --corner ss` (schematic).

## ss (0.665 V, 125 C), commit a619afb

Static phase error (ps) and the dummy node's offset from vctl with the pump idle (mV) at each
control voltage, and the window thresholds W and 2W (ps, the smaller of the two sides).

| Seed | spe_ps at 0.20 V | 0.35 V | 0.50 V | vdm_mv at 0.20 V | 0.35 V | 0.50 V | w_ps | w2_ps |
|---|---|---|---|---|---|---|---|---|
| 1 | -4.47 | -1.56 | 1.24 | 9.3 | 4.7 | -3.2 | 69 | 144 |
| 2 | -1.54 | 0.10 | 1.38 | 12.1 | 8.5 | 1.6 | 69 | 144 |
| 3 | -6.12 | -2.42 | -0.87 | 14.9 | 8.3 | -0.1 | 75 | 144 |
| 4 | -6.59 | -4.83 | -4.24 | 13.2 | 8.5 | 1.3 | 69 | 144 |
| 5 | -9.46 | -6.91 | -1.86 | 14.9 | 10.5 | -1.6 | 69 | 144 |
| 6 | -3.67 | -1.12 | 0.32 | 10.6 | 5.9 | -0.5 | 75 | 150 |
| 7 | 1.19 | 2.03 | 5.55 | -0.7 | -2.2 | -9.6 | 75 | 144 |
| 8 | -3.44 | -1.23 | 2.68 | 5.1 | 3.0 | -4.9 | 69 | 144 |
| 9 | -2.74 | -3.22 | 0.18 | 9.4 | 7.6 | -1.6 | 69 | 144 |
| 10 | 0.03 | 0.10 | 5.00 | 3.0 | 2.8 | -7.0 | 69 | 144 |

Every seed holds the row. The worst is 9.465 ps, at seed 5 and 0.20 V, where the pump's up current
is 4.5 % above its down current and vdm sits 14.9 mV above vctl. Over all seeds the bench printed:

| Figure | Value |
|---|---|
| spe_ps | 9.465 |
| mismatch_pct (0.20 to 0.50 V) | 6.194 |
| mismatch_nom_pct | 1.163 |
| vdm_mv | 14.9 |
| leak_na | 2.412 |
| pre_leak_na | 2.187 |
| kpd_ua (mean) | 31.4 |
| w_ps, w_ps_max | 69, 75 |
| w2_ps, w2_ps_max | 144, 150 |
| boost_iu_pct | 9.172 |
| step_ns | 1.6 |
| cpu_s | 902 |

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
