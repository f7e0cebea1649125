# Pump: sized for up/down matching and headroom

## What failed

On the full sweep at ss (seeds 1 to 10) the static phase error reached 13.1 ps on main, within the
20 ps row but with most of it in the pump (cp-static-phase-split.md). The up/down mismatch at the
lock voltage spread with a sigma of 3.5 % and reached 7 %, and the dummy node sat up to 35 mV from
vctl. Separately, at ss the boost codes fell up to 12.7 % below code x Iu in the top 20 mV of the
control range (boost_pump_range in signoff/pending), because the PMOS banks ran out of headroom.

## Cause

* The replica leg had 8 units and the banks 4 fins a unit at 84 nm. The replica sets vbn so that its
  NMOS matches its PMOS, so any bank that differs from the replica on its own side shows up as
  up/down mismatch. The NMOS devices counted more per millivolt than the PMOS ones: banks of the
  same area gave 1.78 % of spread on the NMOS side against 1.10 % on the PMOS side.
* The dummy-branch buffer's tail was one unit. The idle difference of the two banks (a few percent
  of 28 uA) flows through the buffer, which moved vdm by about 5.5 mV per percent.
* The buffer also has a systematic offset of about 10 mV at 0.20 to 0.35 V. Its vdm-side input
  device is diode-connected, and an operating point at 0.20 V (ss, tail of 4 units) put 73 mV
  across it, under the four thermal voltages it needs to saturate in weak inversion, while its
  partner had 0.43 V. Lengthening the pair and load
  to 168 nm did not move it (13.0 mV at 0.20 V either way), and a denser pair brought it to 8.5 mV.

## Fix

| Devices | Before | Now |
|---|---|---|
| PMOS banks, vbp diode, PMOS replica | 4 fins a unit, 84 nm | 12 fins a unit, 84 nm |
| NMOS banks, vbn diode, NMOS replica | 4 fins a unit, 84 nm | 8 fins a unit, 168 nm |
| replica leg | 8 units, switches 4 fins, Crep 0.05 pF | 16 units, switches 8 fins, Crep 0.1 pF |
| buffer tail | 1 unit | 4 units |

Every device on vbp or vbn keeps its bank's density, so the code weights and the unit current from
cpbias stay. The cell keeps its 88 devices, and pfd its 124, so the loop and noise decks carry no
more devices than before. The pump draws 11 units more (about 34 uA at tt, 24 uW) for the larger
replica leg and buffer tail. Wider PMOS banks sit closer to weak inversion and need less headroom,
so at ss they deliver more of their current at 0.35 V than before:

| Corner | Iu before | Iu now |
|---|---|---|
| tt | 3.012 uA | 3.093 uA |
| ss | 2.356 uA | 2.469 uA |
| ff | 3.991 uA | 4.068 uA |

Iu here is the mean of up and down at code 12 and 0.35 V over 12, with no mismatch, from the bench's
`match` deck run by hand at each corner.

## Attempts

Each row was run by hand at ss through the bench's own `match` and `static_phase` on a copy of cp
with signoff's corner header (schematic), seeds 1 to 10 at 0.20, 0.35 and 0.50 V, so every seed
keeps its draw from row to row. The mismatch sigma is over the ten seeds at 0.35 V. boost_iu_pct
and step_ns come from the bench's boost sweep and code step, run by hand too, except in the fourth
row, which comes from `signoff sim` at ss on CI's seeds. The first row is the signoff sweep on main
(doc/pfdcp_sweep.md) and cp-code-step.md.

| Change | Worst spe | Mismatch sigma | boost_iu_pct | step_ns |
|---|---|---|---|---|
| main | 13.1 ps | 3.53 % | 12.71 | 1.185 |
| buffer tail 4 units, pair 256 fins, load 64 fins | 11.13 ps | 3.53 % | not run | not run |
| and replica leg 16 units | 10.16 ps | 3.02 % | 12.71 | 1.23 |
| and the NMOS side at 168 nm, same fins | 10.10 ps | 2.42 % | 12.63 | 1.23 |
| replica 16 units, buffer tail 4 units with pair 32 fins and load 16 fins | 9.82 ps | 3.02 % | not run | not run |
| and the PMOS side at 12 fins a unit | 10.74 ps | 2.77 % | 9.18 | 1.635 |
| PMOS side at 12 fins a unit, NMOS side at 8 fins a unit and 168 nm, replica 16 units, buffer tail 4 units (this netlist) | 9.47 ps | 2.03 % | 9.17 | 1.6 |

In every row the worst case is seed 5 at 0.20 V, where the mismatch is +4.5 to +5.8 % and vdm sits
15 to 21 mV above vctl. Making the PMOS banks wider fixed the boost range but raised the nominal
mismatch at 0.20 V from 0.9 to 1.4 %, which the NMOS change then took back to 1.1 %. The buffer's
pair and load were kept at 64 and 16 fins. A denser pair lowered the systematic offset but let the
random offset grow.

## Result

Bench pfdcp on CI's seeds (`signoff sim signoff/pll.toml pfdcp --corner C`, schematic). The before
column is the same bench at ss on main's cells, as recorded in cp-boost-bank.md and cp-code-step.md.
The full sweep on main gave the same seed 1 and 2 figures.

| Figure | ss before | tt | ss | ff |
|---|---|---|---|---|
| spe_ps | 5.373 | 1.856 | 4.475 | 1.999 |
| mismatch_pct | 3.972 | 1.476 | 2.356 | 2.175 |
| mismatch_nom_pct | 3.477 | 0.2206 | 1.163 | 0.9215 |
| vdm_mv | 16.84 | 5.4 | 12.13 | 3.498 |
| icp_ua | 28.28 | 37.12 | 29.63 | 48.81 |
| kpd_ua | 29.66 (ten seeds) | 41.96 | 32.39 | 56.08 |
| leak_na | 1.551 | 1.028 | 1.955 | 1.069 |
| boost_ratio_pct | 3.773 | 1.134 | 3.183 | 0.6244 |
| boost_iu_pct | 12.71 | 5.276 | 9.172 | 4.154 |
| step_ns | 1.185 | 1.865 | 1.6 | 1.845 |
| w_ps, w2_ps | 69, 144 | 51, 102 | 69, 144 | 33, 72 |
| cpu_s | 223.5 | 250.1 | 232.9 | 271.8 |

boost_iu_pct is now under 10 % at every corner. The code step is slower on the sinking side (1.87 ns
at tt and 1.85 ns at ff, against 0.84 and 0.73 ns before), since the NMOS banks that switch carry
four times the gate area. It still settles well inside a reference period, before the next pump
pulse. The bench's CPU stays under 5 minutes a corner.

`make fit` regenerated model/fit_tt.params on these cells (bench/model.py at tt, outside signoff).
The pump's currents in it rose by 2.6 % (cp.iu 3.115 uA against 3.035 uA), and the same run printed
bw_min_mhz 7.711, bw_max_mhz 11.93, pm_min_deg 55.29 and lock_ns 422 (model). The model bench at ss
and ff, and the loop, noise and logic benches, were not run on this netlist.

The full sweep on this netlist is in doc/pfdcp_sweep.md.
