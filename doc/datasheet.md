# bogen datasheet

bogen multiplies a 250 MHz reference by N = 8 to 15 and delivers four phases of a 2.00 to 3.75 GHz
tile clock. A ratio write retargets the loop. The ring is stopped, the converter finds the control
voltage of the new ratio, the precharge stage sets the filter there, and the output gate opens once
the loop has locked. Every figure below names the run that made it and says whether it comes from
the transistors (schematic, pre-layout), the model or an estimate. Nothing is drawn yet, so no
figure comes from an extracted layout.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 0.70 V (0.665 to 0.735 V), one supply |
| Temperature | -40 to 125 C |
| Reference | 250 MHz, rail to rail |
| Ratio | 8 to 15 (CTRL.ratio), output N x 250 MHz |
| Corners signed off | tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C at 1.2), ff (0.735 V, -40 C, R and C at 0.8) |

## Analog top (`pll`, spice/pll.sp)

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference clock |
| pfd_en | in | releases the detector; low holds up and dn reset |
| win, win2 | out | phase error above W = 50 ps and above 2W, retimed on the falling reference edge and held for a period |
| code0..code3 | in | pump code, Icp = code x Iu |
| bias_en | in | pump bias enable |
| band0..band2 | in | ring band, 0 slowest |
| ring_en | in | ring enable; low stops the ring at fixed levels |
| p0..p2 | in | divider code, N = 8 + 4 p2 + 2 p1 + p0 |
| div_rst | in | holds the divider while the ring is stopped |
| fb | out | divided clock into the detector |
| sel0..sel3 | in | precharge tap: quarter taps t0 to t7 are 0 to 7, v1 is 8, v5 is 9, vdd/2 is 10 to 15 |
| pre_go, pre_done | in, out | precharge start and finish |
| gate, rstb | in | output gate (high opens) and gate reset (low closes all) |
| ck0, ck90, ck180, ck270 | out | tile clock phases, 20 fF each |
| wdog_en, wdog_ck | in, out | watchdog oscillator for the loss-of-reference detector |
| v1..v5, m12..m45 | out | converter levels from the ladder, and their midpoints for the fine conversion |
| vctl, vz | inout | filter nodes, for test |
| vdd, vss | supply | |

The converter (`fdc`, spice/fdc.sp) and the control logic (`pll_ctrl`, see doc/logic.md) sit beside
it. Registers, modes and the logic's ports are described in doc/logic.md.

## Performance

The specification's rows, with the run behind each figure, are in the results table of the README.
The detector, precharge and output-buffer rows below come from `signoff sim` runs of the redesigned
cells, one bench and corner a run (pfd 120, pre 63 and obuf 114 devices). The other rows come from
the `signoff run` of commit 21312c6 where a bench is named, and otherwise from the hand runs named
beside them. All are schematic (pre-layout) figures.

| Block figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Ring Kvco, band 0 to band 7 (GHz/V) | 2.49 to 7.93 | 1.49 to 6.00 | 3.81 to 9.03 | bench ring |
| Ring power at 3.75 GHz (mW) | 0.20 | 0.13 | 0.31 | bench ring |
| Converter-window margin, worst ratio (%) | 6.6 | 2.5 | 11.3 | bench ring |
| Pump unit current Iu (uA) | 3.03 | 2.40 | 4.01 | bench model |
| Pump code, N = 8 to 15 | 10, 7, 7, 7, 7, 8, 6, 7 | same | same | model bench, from tt and ss |
| Static phase error, seeds 1 and 2 (ps) | 9.94 | 12.25 | 12.38 | bench pfdcp, signoff sim |
| W and 2W of the lock detector (ps) | 51, 102 | 69 to 75, 144 to 150 | 33 to 39, 72 to 78 | bench pfdcp, signoff sim |
| Filter leakage, pump and pre off (nA) | 0.63 | 1.79 | 0.66 | bench pfdcp, signoff sim |
| Precharge time, worst tap (ns) | 28.7 | 43.5 | 18.8 | bench pre, signoff sim |
| Ladder current (uA) | 20.0 | 15.9 | 26.3 | bench pre, signoff sim |
| Narrowest gated output pulse (ps) | 129.5 | 122.8 | 130.9 | bench obuf, signoff sim |
| Output duty cycle (%) | 48.2 | 46.0 | 49.1 | bench obuf, signoff sim |
| Divider ratio errors, N = 8 to 15 | 0 | 0 | 0 | bench div, by hand |
| Watchdog frequency (GHz) | 0.51 | 0.28 | 0.99 | bench div, by hand |
| Converter swing (mV) and decision error (%) | 169, 1.1 | 99, 1.4 | no operating point | bench preset |
| Precharge settled error, worst tap (mV) | 0.49 | 0.68 | 1.44 | bench pre, signoff sim |


## Not yet characterised

The lock-time table in both modes at every ratio and corner, the margins with doubled wire load,
and the runs at the range crossings are not made yet. They are listed in `signoff/pending`.
