# Static phase error: which block carries it

## Split by block

We ran the static-phase decks of bench pfdcp at ss on seeds 1 to 10 with the mismatch drawn for
every cell, for the detector alone and for the pump and its bias alone, and once with no draw at
all. `PFDCP_DRAW` keeps the draws of the cells (or devices) it names and drops the rest, and every
draw follows the seed and the device's path, so a seed gives each device the same offset in every
run. The cells are those of main at 8b901a9 (schematic).

| Run | Command (with `signoff sim signoff/pll.toml pfdcp --corner ss`) | spe_ps |
|---|---|---|
| every cell | `PFDCP_SEEDS=1-10` | 13.1 |
| detector only | `PFDCP_DRAW=pfd PFDCP_SEEDS=1-10` | 5.254 |
| pump and bias only | `PFDCP_DRAW=cp,cpbias PFDCP_SEEDS=1-10` | 13.67 |
| no draw | `PFDCP_DRAW=none PFDCP_SEEDS=1` | 3.799 |

Each cell of the table below holds the error at vctl = 0.20, 0.35 and 0.50 V (ps). The last two
columns are the largest departure from the run without a draw (-3.03, -1.46 and 3.80 ps).

| Seed | Every cell | Detector only | Pump and bias only | Detector share | Pump share |
|---|---|---|---|---|---|
| 1 | -5.37 / -2.63 / 2.52 | -2.06 / -0.68 / 4.83 | -6.28 / -3.42 / 1.55 | +1.03 | -3.25 |
| 2 | -0.24 / 1.73 / 4.53 | -2.48 / -0.98 / 4.37 | -0.78 / 1.25 / 3.98 | +0.57 | +2.71 |
| 3 | -5.62 / -2.13 / 2.93 | -2.94 / -1.33 / 4.03 | -5.70 / -2.22 / 2.82 | +0.23 | -2.67 |
| 4 | -11.39 / -9.12 / -5.48 | -3.79 / -2.21 / 2.97 | -10.70 / -8.45 / -4.74 | -0.83 | -8.54 |
| 5 | -13.10 / -10.64 / -1.66 | -4.93 / -3.58 / 1.68 | -11.20 / -8.48 / 0.59 | -2.12 | -8.17 |
| 6 | -1.26 / 1.67 / 4.47 | -2.81 / -1.04 / 4.53 | -1.48 / 1.25 / 3.77 | +0.73 | +2.72 |
| 7 | 6.65 / 7.88 / 12.16 | -4.40 / -2.74 / 2.42 | 8.44 / 9.46 / 13.67 | -1.38 | +11.47 |
| 8 | -2.29 / -0.97 / 4.75 | -4.55 / -2.87 / 2.37 | -0.66 / 0.48 / 6.23 | -1.51 | +2.43 |
| 9 | -3.17 / -3.54 / 2.66 | -5.25 / -3.92 / 1.35 | -0.97 / -1.07 / 5.03 | -2.45 | +2.06 |
| 10 | 3.13 / 2.00 / 9.09 | -3.89 / -2.41 / 2.84 | 3.77 / 2.89 / 10.04 | -0.96 | +6.80 |

The two shares add up to the full error within 0.5 ps on every seed and level. The pump carries the
error (up to 11.5 ps), and the detector moves it by 2.5 ps at most. The row held on all ten seeds
(13.1 ps against 20 ps).

## Inside the detector

With the draw kept on one group of detector devices at a time, the spread about the run without a
draw is as below. These are hand runs at ss that call the bench's own `static_phase` with
`PFDCP_DRAW` set, at 0.35 V on seeds 1 to 10, with signoff's corner header (schematic).

| Devices | Sigma | Range |
|---|---|---|
| input inverters (`Ni*`) | 0.59 ps | -1.43 to +0.48 ps |
| flip-flops (`Nf*`) | 0.62 ps | -1.33 to +0.54 ps |
| reset (`Nr*`) | 0.02 ps | |
| pump drivers (`Nu*`, `Nd*`) | 0.50 ps | -0.99 to +0.74 ps |

The minimum devices on the detector's paths do skew up against dn, but only by about a picosecond
at ss. The reset is shared by both sides, so it adds nothing. We left the detector as it was.

## Inside the pump

The pump's part follows its up/down current mismatch at the lock voltage. A least-squares fit over
the pump-only run and the hand runs of cp-matching.md gives, at each level,

    spe ~ a - 0.85 ps/% x (up - down) / mean - 0.13 ps/mV x (V(vdm) - V(vctl))

The first term is the mismatch acting over the overlap of the up and dn pulses (about 85 ps at ss).
The second is the charge that px and nx share with vctl as they move from vdm to vctl at each
switching. The two are not independent, because the idle difference of the banks' currents flows
into the dummy-branch buffer and moves vdm by about 5.5 mV per percent with the buffer's one-unit
tail.

The bench's DC match deck (`match`, up and down held on in turn), run by hand in the same way with
the draw kept on one group at a time, gives the spread of the mismatch at 0.35 V over seeds 1 to 10:

| Devices | Sigma | Largest |
|---|---|---|
| replica leg (`Nrps`, `Nrns`) | 2.71 % | -5.93 % |
| NMOS banks | 1.78 % | -3.47 % |
| PMOS banks | 1.10 % | +2.23 % |
| bias diodes and feeds | 0.64 % | -1.09 % |
| replica amplifier | 0.29 % | +0.59 % |
| cpbias, switches | 0.14 % | |
| all of cp and cpbias | 3.53 % | -7.15 % |

The replica leg and the banks set the match: a bank that differs from the replica leg on its own
side moves one current and not the other. The fix is in cp-matching.md.
