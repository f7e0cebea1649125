# bogen clock PLL datasheet

{{run}}

## Description

bogen is a per-tile clock PLL for ASAP7. It multiplies a 250 MHz reference by N = 8 to 15 and
delivers four phases of a 2.00 to 3.75 GHz tile clock in 250 MHz steps. It is an integer-N
charge-pump loop with a ring oscillator of eight bands, and it relocks after a ratio write through a
fast-lock preset. Before the ring starts again, a flash frequency-to-digital converter finds the
control voltage that gives N x 250 MHz, first on five ladder levels and then on their midpoints, and
a precharge stage sets the loop filter to the quarter tap between them. The loop then acquires with
the pump at four times its code and the filter's R halved, and the output gate opens once the loop
has locked. With the preset off, the filter is precharged to the middle of the control range instead.

The IP is three parts: the analog top `pll` (spice/pll.sp), the converter `fdc` (spice/fdc.sp) and
the control logic `pll_ctrl` (rtl/pll_ctrl.sv, described in doc/logic.md). Nothing is drawn yet, so
every transistor figure in this datasheet comes from the schematic (pre-layout).

## Block diagram

```
 ref --+-------> pfd --up,dn--> cp --+-- vctl --> ring ---------p0..p7---------> obuf --> ck0 ck90
       |          ^  | win,win2  ^   |            (4 dual-loop cells,          (gate)    ck180 ck270
       |       fb |  v         cpbias lf (vz)      8 bands, replica bias)
       |          +-- div <----------|----------------- p0 ----+
       |            (3 x 2/3)        |
       |                            pre <-- tap -- ladder (V1..V5, midpoints, quarter taps, vdd/2)
       |                                              | V1..V5, midpoints
       +--------------------------------------------> fdc (5 replica rings, N-cycle windows,
                                                          10 integrators, 5 comparators) --q--> logic
 wdog --> logic (sequencer, band table, lock and loss of lock, loss of reference, registers)
          --> band, pump code, boost, ratio, tap select, enables, gate
```

## Operating conditions

{{conditions}}

The reference must be rail to rail. Each output phase drives 20 fF in every bench that loads it.

## Ports

The analog top `pll` holds every loop block. The converter sits beside it on the same band, ratio
and ladder levels, and the logic drives both.

<!-- ports of spice/pll.sp -->
| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference clock |
| pfd_en | in | releases the detector; low holds up and dn in reset |
| win, win2 | out | phase error above W and above 2W, retimed on the falling reference edge and held for a period |
| code0..code4 | in | pump code, Icp = code x Iu; code4 is a 16-unit bit used only in the boost |
| boost | in | acquisition boost: a switched second path halves the filter's R |
| bias_en | in | pump bias enable |
| band0..band2 | in | ring band, 0 slowest |
| ring_en | in | ring enable; low stops the ring at fixed levels |
| p0..p2 | in | divider code, N = 8 + 4 p2 + 2 p1 + p0 |
| div_rst | in | holds the divider while the ring is stopped |
| fb | out | divided clock into the detector |
| sel0..sel3 | in | precharge tap: quarter taps t0 to t7 are 0 to 7, V1 is 8, V5 is 9, vdd/2 is 10 to 15 |
| pre_go, pre_done | in, out | precharge start and finish |
| gate, rstb | in | output gate (high opens) and gate reset (low closes all) |
| ck0, ck90, ck180, ck270 | out | tile clock phases |
| wdog_en, wdog_ck | in, out | watchdog oscillator for the loss-of-reference detector |
| v1..v5, m12, m23, m34, m45 | out | converter levels from the ladder, and their midpoints for the fine conversion |
| vctl, vz | inout | filter nodes, for test |
| vdd, vss | supply | one 0.7 V supply |

The logic's own interface to the tile is its register port and its clocks. Its ports towards the
analog side are listed in doc/logic.md.

<!-- ports of rtl/pll_ctrl.sv -->
| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference, the same net as ref |
| wdog_clk | in | 1 | watchdog oscillator, from wdog_ck |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_sel | in | 2 | register select: 0 CTRL, 1 STATUS, 2 CAL |
| reg_wr, reg_rd | in | 1 | write and read strobes, one reference cycle each |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 9 | read data, valid on the reference edge after reg_rd |

## Registers

| Register | Bits | Access | Reset | Meaning |
|---|---|---|---|---|
| CTRL | [3:0] ratio, [4] preset_en, [5] relock_en | read/write | ratio 8, preset_en 1, relock_en 1 | a write starts a retarget |
| STATUS | [0] lock, [1] lol, [2] lor, [3] range_err, [4] timeout, [5] busy, [8:6] band | read | 0, busy 1 | lol, lor, range_err and timeout are sticky and clear on read |
| CAL | [7:0] cal_fail, [8] cal_done | read | 0 | cal_fail bit i belongs to ratio 8 + i |

A write of a ratio below 8, or of a ratio whose band search failed, is refused. It sets range_err
and changes nothing else, so a locked loop stays locked.

## Modes

| Mode | Set by | Operation |
|---|---|---|
| Calibration | reset | the band of every ratio is searched with the converter, then the ratio in CTRL is acquired |
| Retarget with preset | CTRL write, preset_en 1 | gate closed, ring stopped, two conversions, precharge to the quarter tap, acquisition |
| Retarget from mid-rail | CTRL write, preset_en 0 | gate closed, ring stopped, precharge to vdd/2, acquisition |
| Acquisition boost | every start of the ring | pump at four times the table's code (31 at most) and R halved, until 16 clean comparisons (after 16 cycles at the earliest, 64 at the latest) |
| Lock | 16 clean cycles after the boost | lock set and the gate opened |
| Loss of lock | win2 on 4 cycles in a row | lol set; with relock_en the ratio is acquired again, otherwise the gate stays open |
| Timeout | no lock 500 cycles after the start | timeout set, the band searched again and the acquisition retried once |
| Loss of reference | no reference edge for 8 watchdog cycles | lor set, gate closed and the loop frozen; 64 reference cycles after the return, for the converter's bias, the CTRL ratio is acquired again |

The pump code of each ratio comes from the logic's CODE_TABLE:

{{code_table}}

## Performance

{{rows}}

## Block figures

{{blocks}}

## Power by block

{{power}}

## Jitter by source

{{jitter}}

## Lock time

{{lock_time}}

## Plots

{{plots}}
