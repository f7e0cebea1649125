# pre: quarter taps and the new code map

After a fine conversion the preset lands on a quarter tap of the ladder, so pre now selects from
eleven taps instead of ten. The comparator, the direction nodes and the C1 : C2 sources are as in
pre-lean-redesign.md. Only the select tree changed.

| Code (sel3 to sel0) | Tap | Level at 0.70 V |
|---|---|---|
| 0 to 7 | t0 to t7 | 0.2625 + 0.025 k V |
| 8 | v1 | 0.25 V |
| 9 | v5 | 0.45 V |
| 10 to 15 | mid | 0.35 V |

The logic picks tap 2 (b - 1) + q[b - 1] after a fine conversion whose coarse code brackets the
target between v_b and v_b+1. For example, a coarse code with two ones (b = 2) and a slow fine
answer from the replica at m23 gives tap 3, the centre of m23 to v3.

## Tree

The tree keeps its rules. Each level passes its 1 input through an NMOS and its 0 input through a
PMOS, both gated by the select bit, so no select inverters are needed. All taps lie between 0.25 and
0.45 of 0.70 V, so an off device has its gate at least 0.25 V (0.24 V at ss) beyond both of its
taps, and every device is the same 2-fin slvt device as before. Every code passes through four
devices, as the codes 0 to 7 did before.

The tree now has 22 devices against 18, and pre has 67 devices against 63 (the plan's budget is
about 60). Of the four extra devices, two come from the eleventh input and two from mid, which has
to enter the tree twice. Codes 10 to 15 select mid when sel1 or sel2 is high, and a tree of 2:1
selects gated by single bits can only build that OR with one mid input on each of the two levels.

## Results

All figures are from bench pre on the schematic (`python bench/pre.py` outside signoff, the corner
set through the SIGNOFF_* variables). The bench runs each of the eleven taps from both ends of the
control range and the off-state leakage sweep with mid selected. CPU is the user and system time of
the whole run.

| Corner | err_mv | err_abs_mv | time_ns | leak_na | ladder_ua | Every run at the 5 ps step | CPU |
|---|---|---|---|---|---|---|---|
| tt | -0.49 | 0.49 | 28.73 | 0.103 | 20.03 | yes | 150 s |
| ss | -0.68 | 0.68 | 41.92 | 1.640 | 15.85 | yes | 157 s |
| ff | -1.41 | 1.41 | 18.08 | 0.122 | 26.30 | yes | 105 s |

The worst error is v1 from the top of the range at tt and ff, and v5 from the bottom at ss, as with
the ten-tap cell. At ss every run stops short of its tap (0.0 to 0.7 mV). At ff the runs down go past
the tap by 0.5 to 1.4 mV and the runs up end within 0.4 mV. The quarter taps fall between these
(tt: -0.4 to +0.1 mV, ss: -0.6 to +0.5 mV, ff: -1.3 to +0.3 mV).

The starts now scale with vdd (0.20 and 0.50 V at 0.70 V, so 0.19 and 0.475 V at ss and 0.21 and
0.525 V at ff). At ss the slowest run is v5 from 0.19 V (41.92 ns), and v1 from 0.475 V takes
39.4 ns. The ten-tap cell gave 43.45 ns at ss from the unscaled starts, where 0.50 V lies 25 mV
farther from v1. That is the likely reason for the difference, but the old start was not repeated
with the new cell. At tt, where the starts are the same as before, the figures match the ten-tap
cell's (ladder_ua 20.03 against 20.04, the rest equal).

## Not run

No mismatch seeds were drawn, and the select-change kick on the new quarter taps was not measured.
The pfdcp, preset, model and loop benches, which also hold pre, were not run with this cell.
