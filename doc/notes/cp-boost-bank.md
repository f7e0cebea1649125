# Pump: boost codes short of current through the shared switches

## What failed

In the first cut of the acquisition boost, the 16-unit bank drove px and nx, so the boost codes
ran through the steering switches that were sized for 15 units (45 uA). A DC sweep of cpbias and
cp at tt gave the currents below, against code x Iu with Iu = 3.040 uA (codes 6 to 8 at 0.35 V),
over vctl 0.20 to 0.50 V.

| Code | Up | Down | Up against down |
|---|---|---|---|
| 24 | -15.1 to -2.0 % | -8.9 to -2.3 % | 7.1 % |
| 28 | -18.4 to -3.0 % | -9.5 to -3.2 % | 10.4 % |
| 31 | -21.1 to -3.9 % | -9.9 to -3.9 % | 13.2 % |

The deck is `pump_deck` of bench/model.py at codes 6, 7, 8, 12, 24, 28 and 31 (one pump held up
and one held down for each code, each with its own cpbias, vctl swept 0.15 to 0.55 V in 10 mV
steps), run by hand with the corner's header (schematic).

## Cause

At code 31 the shared output switch carried up to 94 uA. An operating point of the same deck at
vctl = 0.50 V put px at 0.617 V, a drop of 117 mV against 56 mV at code 12, and left the PMOS bank
83 mV, where its weak-inversion current has fallen off. The NMOS side lost less, because vctl =
0.20 V still leaves the bank 100 mV at code 31.

## Fix

The boost bank has its own drain nodes (px4, nx4) and its own pair of switches on each side. They
have 12 fins for 16 units, the density of the shared switches at code 8, so at code 24 both sets of
switches run as at code 8 and the boost current follows four times the normal code across vctl.
The shared switches carry 15 units at most, as before.

The new switches take their gates from up, upb, dn and dnb through minimum pass gates that open
with code4. With code4 low, four minimum holders keep every boost switch off, so the detector's
lines see only two pass-gate drains each and the normal codes drive exactly the load they had.
With code4 low the boost bank also stays biased and runs into park diodes, which is part of the
code-step fix (cp-code-step.md).

We measure the boost in bench pfdcp with no mismatch. `boost_ratio_pct` compares codes 24, 28 and
31 with 24/6, 28/7 and 31/8 times codes 6, 7 and 8 at each vctl, and `boost_iu_pct` compares them
with code x Iu, with Iu taken from codes 6 to 8 at mid-range. Both cover vctl 0.20 to 0.50 V x vdd
/ 0.70 in 25 mV steps, up and down.

| Corner | boost_ratio_pct | boost_iu_pct | Worst point |
|---|---|---|---|
| tt | 1.665 | 7.372 | code 31 up, 0.500 V |
| ss | 3.773 | 12.71 | code 31 up, 0.475 V |
| ff | 0.8967 | 5.213 | code 31 up, 0.525 V |

Each row is `signoff sim signoff/pll.toml pfdcp --corner C` on this tree (schematic). The normal
codes' match over the same scaled range, from the `pump_deck` sweep above on this tree, is within
1.12 % at tt, 3.33 % at ss and 0.94 % at ff (codes 6, 7 and 8). A pulsed check (the static-phase
deck of bench pfdcp without mismatch, at tt and 0.35 V) gave charge gains of 76.03, 88.41 and
97.47 uA at codes 24, 28 and 31 against 18.82, 22.01 and 25.01 uA at codes 6, 7 and 8, ratios of
4.041, 4.016 and 3.898 (ideal 4, 4 and 3.875).

## Still open

At ss the boost codes fall more than 10 % below code x Iu within the top 20 mV of the control
range (above 0.455 V for code 31 and 0.466 V for code 24) and reach 12.7 % at 0.475 V. The pump
runs out of headroom there at every code, and code 8 alone is 11.1 % low at the same point, so the
boost adds at most 1.7 %. The boost codes stay within 6.1 % over the ladder's span (0.238 to 0.428
V at ss), where the preset puts vctl. Closing the last 2 % would mean wider shared switches or a
different control range, and both move the normal codes.

The pump was later resized for matching (cp-matching.md): with the PMOS side at 12 fins a unit the
boost codes hold within 9.17 % at ss (5.28 % at tt, 4.15 % at ff), so the figures above and the fin
counts in cp-code-step.md describe the earlier sizes.

## Static phase error

Bench pfdcp at ss on CI's seeds (`signoff sim signoff/pll.toml pfdcp --corner ss`, schematic) now
also prints V(vdm) - V(vctl) at the operating point with the detector held, for each seed and level.

| Figure | Earlier pump | This pump |
|---|---|---|
| spe_ps | 7.665 | 5.373 |
| vdm_mv, seed 1 at 0.20, 0.35, 0.50 V | 21.94, 14.38, -1.889 | 16.84, 10.89, -4.588 |
| vdm_mv, seed 2 at 0.20, 0.35, 0.50 V | 4.350, -1.593, -6.133 | 7.595, 2.029, -4.701 |
| mismatch_pct (seeds) | 4.57 | 3.972 |
| mismatch_nom_pct | 3.179 | 3.477 |
| leak_na | 1.662 | 1.551 |
| w_ps, w2_ps | 69, 144 | 69, 144 |
| cpu_s | 138.8 | 223.5 |

The earlier column is the same bench with main's cp and lf. The row holds, and the largest vdm
offset (16.8 mV) is far below what a saturated buffer would give (a tail of 3 uA against several uA
of bank mismatch moves vdm by hundreds of mV), so the dummy-branch buffer is unchanged.
mismatch_nom_pct moved by 0.3 % at vctl = 0.50 V, above the ss control range (0.475 V). At tt the
bench gives spe_ps 3.595, vdm_mv 8.047 and mismatch_pct 3.083.

## Size and current

| Cell | Devices before | Devices now | Current at tt, code 7, boost low | Code 28, boost high |
|---|---|---|---|---|
| cp | 72 | 88 | 192.5 uA (48.2 uA before) | 162.4 uA (108.6 uA before) |
| cpbias | 12 | 12 | 8.77 uA | 8.77 uA |
| lf | 4 | 4 | 0.13 nA | 0.17 nA |

The currents are operating points at tt with each cell on its own supply source, vctl and vz held at
0.35 V, the pump idle (both dummy switches on) and boost tied to code4 (schematic). Most of the new
current in normal mode is the parked boost bank (32 units, 97 uA). The rest is the replica amplifier
at four times its old current, the replica leg at 8 units, vbp's diode at 4 units and vbpa's unit
(cp-code-step.md).
