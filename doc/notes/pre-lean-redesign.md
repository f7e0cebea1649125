# pre: lean redesign

## What failed

The first cut of pre held 146 devices, against about 60 in the plan's device budget for the loop
deck. Most of them were static logic around the comparator (direction latch, crossing XOR, done
latch and two NAND4 drivers, 50 devices), the tap tree with its select inverters (44), the start
delay (10) and the switched lead devices (6).

Two things went wrong on the way to the lean cell:

* With the tap on the output side of the comparator's first stage, the tap node sagged as vz came
  close. From 0.50 V down to V1 at tt, with a 2-fin tree, the tap was 4.5 mV low just before the
  decision and the run ended 4.0 mV past V1.
* Widening the tree to cure that (16-fin PMOS, 12-fin NMOS) made every select change kick the
  ladder. A change from code 9 to code 0 moved V1 by 1 mV, and 0.25 mV was still left 28 ns
  later.

## Cause

The output drain of the first stage moves over the last tens of millivolts before the decision.
Through the tap device's gate-drain capacitance it drags the tap node along, and the select tree's
resistance keeps it there. The drag opposes the decision, so it adds a delay that depends on the
tree path and so on the code. A wider tree only made it smaller.

The tree has no select inverters, so the NMOS and the PMOS of a level see the same select edge
and their gate feedthrough adds instead of cancelling. A wide tree feeds that charge into the
ladder, whose common mode recovers slowly (five 0.5 pF taps against 12.5 kOhm at each end, about
15 ns at tt).

## Fix

The tap now drives the diode side of the first stage and vz the output side. The decision swing
then lands on zs, which is driven through 14 Ohm, and the tree is back to 2-fin slvt devices.

The cell has 63 devices. Its ports, function and C1 : C2 sources are unchanged.

| Part | First cut | Now | How |
|---|---|---|---|
| Tap select | 44 | 18 | Each level passes its 1 input through an NMOS and its 0 input through a PMOS, both gated by the select bit, so no inverters are needed |
| go buffer and start delay | 14 | 4 | The comparator is always biased, so there is nothing to wait for |
| Bias | 6 | 7 | Separate source and sink units, and four devices that hold pbias and ngate at their rails |
| Comparator | 20 | 9 | No lead devices, a half-size second stage |
| Direction, done and drivers | 50 | 13 | Two precharged direction nodes and a NOR |
| Sources, switches and clamps | 12 | 12 | Same sizes |

The new cell works as follows:

* sh falls once vz has been seen below the tap, and sl once it has been seen above it. Both are
  precharged while go is low and can only fall while go is high. The first to fall picks the
  direction, and done is the NOR of the two. Once both have fallen, done holds them low through two
  weak keepers, so a late flip of the comparator cannot restart a source.
* The switches and clamps follow go alone. The current is started and stopped by releasing or
  killing the mirror gates (pbias for the sources, ngate for the sinks). The vz and vctl mirrors
  share one gate, so they stay in ratio while they turn off. No switch edge coincides with the
  stop, which was the edge that stalled the models in the first cut.
* The lead is a resistor (rlead, 14 Ohm) between the switches and vz, and the comparator senses
  the switch side (zs). zs leads vz by the current times rlead, which is the ramp times rlead C1
  (0.28 ns at tt). vz runs on after the crossing by the ramp times the stop delay (0.24 to 0.31 ns
  at tt in hand runs), so one resistor serves both directions at any current. rlead C1 scales
  with rscale times cscale (1.44 at ss, 0.64 at ff) while the stop delay moves less, so the lead is
  a little large at ss and a little small at ff.
* The comparator is biased at all times and draws about 40 uA at tt (28 uW) while pre is idle.
  The first cut drew nothing while idle. Started with go, the comparator draws its tap input's gate
  charge from the ladder at the start of every precharge. In the first lean version, which did
  that, the tap was 3.4 mV low 0.5 ns after go at tt (hand run).

## Results

All figures are from bench pre on the schematic, which runs all ten taps from 0.20 and 0.50 V and
the off-state leakage sweep. The lean cell was run with
`signoff sim signoff/pll.toml pre --corner X` at all three corners. The first cut was run the same
way at tt, and at ss and ff by hand with the same script (`python3 bench/pre.py` with the corner
set in the environment, outside signoff). CPU is the user time of the whole run.

| Corner | Cell | err_mv | err_abs_mv | time_ns | leak_na | ladder_ua | CPU |
|---|---|---|---|---|---|---|---|
| tt | first cut | 0.99 | 0.99 | 29.57 | 0.096 | 20.04 | 250 s |
| tt | lean | -0.49 | 0.49 | 28.73 | 0.103 | 20.04 | 143 s |
| ss | first cut | -3.09 | 3.09 | 44.99 | 1.629 | 15.85 | 526 s |
| ss | lean | -0.68 | 0.68 | 43.45 | 1.64 | 15.86 | 184 s |
| ff | first cut | 3.93 | 3.93 | 18.92 | 0.117 | 26.32 | 234 s |
| ff | lean | -1.44 | 1.44 | 18.76 | 0.122 | 26.32 | 101 s |

The worst case is V1 from 0.50 V at tt and ff and V5 from 0.20 V at ss. At ss every run stops short
of the tap (0.1 to 0.7 mV). At ff the runs down go past it by 0.7 to 1.4 mV and the runs up end
within 0.2 mV. The comparator is slowest near V1 at ff, and a wider tail (four units on 32 fins)
already helped there. Every run finished at the 5 ps step.

Part of the ff figure comes from the bench's start. The runs begin from a 50 ps supply ramp with
`uic`, and the always-biased comparator starts at that ramp. The ladder has not recovered when go
rises 2 ns later, and the ff runs from 0.50 V show the tap 0.6 to 1.7 mV low at that moment. In a
hand run of bench/precharge.py at ff with a DC operating point in place of the ramp, V1 from
0.50 V gave -1.18 mV against -1.44 mV in the bench. The bench was left as it is.

## Checked by hand, outside signoff

These runs used the bench's netlist with the corner set in the environment.

* go held high for 190 ns after done at ss (V5 from 0.20 V). done stayed high. The killed mirrors
  leak about 0.3 uA net into vz at 125 C, so vz crept up 2.1 mV in that time (11 uV/ns). The logic
  drops go a few reference cycles after done, so this should stay well under 0.5 mV.
* go falling in the middle of a run at ss and ff. The current stopped at once, done stayed low,
  and the next go finished the run to the tap.
* A second go with vz already near the tap asserted done within a few nanoseconds.
* Codes 10 to 15 select m45 (even codes) and mid (odd codes), as before (DC operating point).
* With the comparator's bias removed, the leakage sweep at ss gives 1.633 nA against 1.640 nA, so
  the off-state leakage comes from the switches.
* A select change on its own moves the selected tap by up to 0.30 mV 1 ns later, and up to
  0.15 mV is left after 10 ns (tt, eight code changes). The first cut gave up to 0.36 mV and
  0.08 mV. The logic changes the code on the same clock edge as go, but the bench holds the code
  fixed, so no bench figure includes this.

## Not run

No mismatch seeds were drawn. The input pair is unchanged (area 64 a device), so its offset
estimate of about 2.7 mV sigma still holds, and the preset bench's seeds cover it. The pfdcp,
preset, model and loop benches, which also hold pre, were not run with the lean cell.
