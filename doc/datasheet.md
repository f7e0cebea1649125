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
The rows below marked CI come from the `signoff run` in the clean-clone CI of commit d8ee855, one
bench at each corner it runs. The detector's static phase error at tt and ff comes from `signoff sim`
runs of bench pfdcp on a619afb, whose pump is the present one, and the filter leakage at tt and ff
from runs on earlier cells. All are schematic (pre-layout) figures.

| Block figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Ring Kvco, band 0 to band 7 (GHz/V) | 3.95 to 8.19 | 2.92 to 6.09 | 4.44 to 9.39 | bench ring, CI |
| Ring power at 3.75 GHz (mW) | 1.14 | 0.78 | 1.87 | bench ring, CI |
| Loop power at 3.75 GHz, converter off (mW) | 1.55 | 1.11 | 2.68 | lock run of bench loop, CI |
| Converter-window margin, worst ratio (%) | 12.58 | 9.49 | 13.58 | bench ring, CI |
| Pump unit current Iu (uA) | 3.12 | 2.52 | 4.08 | bench model, CI |
| Pump code, N = 8 to 15 | 6, 6, 6, 6, 6, 6, 8, 7 | same | same | CODE_TABLE, chosen with bench model |
| Static phase error, seeds 1 and 2 (ps) | 1.86 | 4.48 | 2.00 | bench pfdcp (ss: CI) |
| W and 2W of the lock detector, as the flags turn (ps) | 46, 102 | 72.5, 145 | 33.9, 71 | bench model, CI |
| Filter leakage, pump and pre off (nA) | 0.63 | 1.98 | 0.66 | bench pfdcp (ss: CI) |
| Precharge time, worst tap (ns) | 28.7 | 41.9 | 18.1 | bench pre, CI |
| Precharge settled error, worst tap (mV) | 0.49 | 0.68 | 1.41 | bench pre, CI |
| Ladder current (uA) | 20.0 | 15.9 | 26.3 | bench pre, CI |
| Narrowest gated output pulse (ps) | 128.1 | 123.8 | 129.4 | bench obuf, CI |
| Output duty cycle (%) | 47.6 | 46.7 | 48.1 | bench obuf, CI |
| Divider ratio errors, N = 8 to 15, at the ring's top rate | 0 at 5.88 GHz | 0 at 4.66 GHz | 0 at 6.90 GHz | bench div, CI |
| Watchdog period (ps) | 1963.9 | 3612.4 | 1013.4 | bench div, CI |
| Converter swing (mV) and decision error (%) | 169, 0.98 | 99, 1.34 | 246, 2.04 | bench preset, CI |
| Random jitter, 100 kHz to 125 MHz at 3.75 GHz (ps) | 2.07 | | | bench noise, CI (estimate) |

## Not yet characterised

The lock-time table in both modes at every ratio and corner and the margins with doubled wire load
are not made yet, and the devices carry no junction geometry yet (doc/junctions.md). The block
benches at the range crossings are in doc/crossings.md. All are listed in `signoff/pending`.
