# Pump: bias lines knocked out by a boost code step

## What failed

The code steps from four times the table's code to the code itself when the boost ends, and back
at the next retarget, on a reference edge. With the first cut of the boost at tt, a step from 24
to 6 took the sinking current 6.45 ns to come back within 1 % of its final value, and the step back
took 9.40 ns. The sourcing current took 0.70 and 1.91 ns. For 0.3 to 0.8 ns after a step the
sinking current fell close to zero, vbn dropped by up to 190 mV and vbp rose by up to 130 mV.

The deck holds vctl at 0.35 V x vdd / 0.70 and carries, for each code pair, one pump held sourcing
and one held sinking, each with its own cpbias. The idle side's two switches are off so that vdm
carries no bank current. The code bits step with 20 ps edges, and the current is read through the
sense sources after a 50 ps running mean (gear, 1 ps steps, schematic). This is now the bench's
own `code_step` run. The figures above come from a hand deck of the same form with 20 ns between
the steps.

## Cause

A bank that turns on connects its gate, parked at a rail, to vbp or vbn. At 84 nm the gate holds
about 33 aF a fin (NMOS) and 42 aF a fin (PMOS) over that swing, so banks 3 and 4 together hold
3 to 4 fF, while vbp and vbn carried only a few fF of their own and were refilled by one unit
(3 uA). The replica amplifier's fold source took its gate from vbp, so the same step that raised
vbp cut the current that refills vbn. Meanwhile the replica node integrated the error on its
0.5 pF and drove vbn past its value for several ns.

## Fix

* Bank 4 keeps its gates on vbp and vbn. With code4 low its drains go to two park diodes (px4 rests
  near 0.52 V and nx4 near 0.21 V at tt), so its gate charge never moves, and a step moves only
  banks 0 to 3 (32 fins at most). Parking the two banks on each other instead left a node between
  two current sources that wandered for 8 ns after each step and kicked the bias lines through the
  banks' drains. The park costs 32 units (97 uA at tt) while the boost is off.
* vbp comes from a diode of four units with a feed of four units.
* The fold source Nraf takes its gate from its own one-unit diode (vbpa).
* The replica amplifier runs at four times its old current (tail 8 units, fold 8 units, 4 units
  into Nrad, a pair of 192 fins), so its gain is unchanged and 4 units refill vbn.
* The replica leg carries 8 units, and Crep is 0.05 pF, so the replica loop settles in about 1 ns.

Other steps tried at 24 to 6, down and back, on the sinking side (hand deck, schematic). Each row
adds to the one above it, except the capacitor on vbn, which was dropped. The tt rows ran with
trapezoidal integration and read the current without the running mean.

| Change | tt | ss |
|---|---|---|
| bank 4 biased, the two banks parked on each other | 8.6, 7.7 ns | |
| bank 4 into park diodes, vbp diode of 4 units | 5.8, 5.3 ns | |
| and Crep 0.1 pF | 1.9, 2.0 ns | 3.6, 3.5 ns |
| and 10 fF from vbn to vss (Crep 0.1 pF) | 2.1, 2.3 ns | |
| and the replica leg at 8 units | | 2.3, 2.4 ns |
| and Nraf on vbpa | | 2.2, 1.7 ns |
| and the amplifier at four times its current | | 1.15, 1.61 ns |
| and Crep 0.05 pF (this netlist) | | 0.84, 1.15 ns |

A capacitor on vbn lowers the dip but slows its recovery through the one-unit diode. Feeding Nrad four units without scaling the pair lowered the amplifier's gain, and the
up/down mismatch at 0.20 V and ss rose from 1 to 3.5 %, so that was dropped too.

## Result

bench pfdcp prints `step_ns` for codes 24, 28 and 31 against 6, 7 and 8, up and down, and its
worst. Each figure is the time until the current stays within 1 % of its final value.

| Corner | Sourcing, down and up, worst | Sinking, down and up, worst | step_ns |
|---|---|---|---|
| tt | 0.37, 0.50 ns | 0.84, 0.75 ns | 0.835 |
| ss | 0.51, 0.59 ns | 1.01, 1.19 ns | 1.185 |
| ff | 0.29, 0.40 ns | 0.73, 0.66 ns | 0.725 |

Each row is `signoff sim signoff/pll.toml pfdcp --corner C` on this tree (schematic). The dummy
node settles more slowly than the currents. In the hand deck with an idle pump at ss its offset
moves from 12.1 to 7.9 mV between codes 31 and 8 and takes up to 12 ns to follow, because the
buffer's tail is one unit. With about 10 fF on px and nx this shares under 0.05 fC a cycle with
vctl, about 1 ps of phase at 19 uA for a few cycles after the boost ends.

The loop bench at tt on this tree (`signoff sim signoff/pll.toml loop --corner tt`, boost low
throughout) gave lock_err_ps 3.368, settle_ns 181, lock_run_correction_mv 0.177, power_mw 0.5864
and step_err_pct 9.33, with cpu_s 601.2.
