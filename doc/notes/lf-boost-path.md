# Filter: boost path resistance, charge kick and leakage

## Resistance

With boost high, rboost and the transmission gate join R in parallel. The first cut (rboost =
3.6 kOhm x rscale) gave 0.515 to 0.540 R over vz, high at every level because the gate's
on-resistance adds to rboost and does not scale with rscale. The gate measures about 0.67 to 0.91
kOhm at tt, 0.93 to 1.32 kOhm at ss and 0.47 to 0.63 kOhm at ff, rising towards vz = 0.50 V. We
now use rboost = 3.2 kOhm x rscale, which centres the resistance on R / 2 across the corners.

| Corner | R | 3.6 kOhm, R_boost / R | 3.2 kOhm, R_boost / R |
|---|---|---|---|
| tt | 4000 | 0.517 to 0.530 | 0.492 to 0.507 |
| ss | 4800 | 0.522 to 0.540 | 0.498 to 0.518 |
| ff | 3200 | 0.511 to 0.523 | 0.486 to 0.499 |

Each entry is an operating point of `boost_deck` in bench/model.py (one lf a level, vz held at
0.20, 0.25, ... 0.50 V x vdd / 0.70, vctl 10 mV above it), schematic, run by hand at each corner.

## Charge kick

The deck holds three copies of lf, with vctl and vz tied to 0.20, 0.35 and 0.50 V x vdd / 0.70
through 1 GOhm each, so both nodes float on C2 and C1 over the run. boost rises at 2 ns and falls
at 42 ns with 20 ps edges, and the run ends at 82 ns (`tran 1p 82n`, max step 5 ps). The settled
change is read 0.1 ns before the next edge, when the kick has spread over C1 and C2.

| Corner | Peak on vctl | Settled on the filter | Charge |
|---|---|---|---|
| tt | 0.040 mV | 0.004 mV | 0.085 fC |
| ss | 0.028 mV | 0.003 mV | 0.075 fC |
| ff | 0.043 mV | 0.014 mV | 0.23 fC |

Each figure is the largest magnitude over the three levels and both edges (schematic). A kick of
0.04 mV on vctl is about an eighth of the loop's correction in one reference cycle (about 0.3 mV),
and it spreads onto C1 within R C2, so we left the gate at 8 fins.

## Leakage with boost low

An operating point with boost low and vctl and vz held at the same level measures what the off path
takes from the filter to the supplies, since R carries nothing there. A second copy holds vctl
10 mV above vz, which adds the off path's shunt across R.

| Corner | To the supplies, vctl = vz | Shunt across R, 10 mV |
|---|---|---|
| tt | 1.3 to 28 pA | 0.0167 nA beside 2500 nA through R |
| ss | 1.0 to 20 pA | 0.27 nA beside 2083 nA through R |
| ff | 1.6 to 44 pA | 0.024 nA beside 3125 nA through R |

The leakage to the supplies rises with the level and is largest at 0.50 V x vdd / 0.70. It comes to
under 0.05 nA, against the 20 nA allowed onto vctl at ss, and the shunt is at least 7000 times R's
own conductance. These operating points run with `.option rshunt=1e12` (schematic).
