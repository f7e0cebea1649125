# Detector: lean redesign

## What failed

The detector held 284 devices against a budget of about 120, and the loop deck pays for every device
in CPU time. Most of them sat in the window detector: two 16-stage delay lines, one behind each
flip-flop, four 20-device samplers with their clock and preset chains, and two retiming flip-flops.
The detector flip-flops were static master-slave latches of 19 devices each.

## Cause

Each edge had its own delay line and its own pair of samplers, so the window detector was built
twice, and every storage node in the cell was static although the reference clocks the cell all the
time.

## Fix

The cell keeps its ports and its function and now holds 120 devices.

| Section | Before | After |
|---|---|---|
| Input buffers | 12 | 10 |
| Detector flip-flops | 38 | 18 |
| Reset | 14 | 12 |
| Pump drive | 16 | 16 |
| Window delay line | 64 | 22 |
| Samplers and flag clocks | 92 | 20 |
| Flag registers | 48 | 22 |
| Total | 284 | 120 |

The detector flip-flops are true single-phase flops with the data input tied high. The reset is the
NAND of qa and qb, two delay stages and a NAND with en, so en low holds rst high and both flops
cleared. The pump drive is unchanged.

The window detector now uses one line. It starts at the NOR of qa and qb, that is at the first
edge, and has nine stages of the reset delay's kind. Two samplers read taps w5 and w9 when the
reset starts (rs0 falls), which happens a fixed delay after the later edge. A tap that has already
turned means that the first edge led by more than the threshold, so W and 2W are the tap delays less
the start-of-reset delay, and both track the reset delay. Each sampler is preset to an error while
ref is low, one gate after the flag register's master closes, and only a reset can clear it, so a
cycle without a reset (a missing edge) reads as an error. The flags go through a clocked-inverter
master and slave on the falling edge of ref and hold for a full period. While en is low both flags
read as an error.

## Problems met on the way

* With the old delay stage (l = 42 nm, about 8 ps at tt) the samplers read the line about 20 ps
  after it starts, so W needed a tap near stage 9 and 2W one near stage 15. The reset delay and the
  line now both use l = 70 nm stages (about 14 ps at tt), which gives taps 5 and 9. The reset pulse
  grows with them.
* The slave's output node floats while ref is high, and the clock edge kicked a low flag up to 27 % of
  vdd at tt, past the 20 % that the testbench accepts as a logic level. An inverter now drives each
  flag pin.
* At the operating point the first version left dynamic nodes at mid-rail: the masters' outputs sat
  at 0.27 and 0.39 V in the pfdcp deck, and with en tied high (the noise bench's reset-pulse deck) the
  flops' evaluation nodes floated and the operating point failed at tt. Over seeds 1 to 16 and the
  three control voltages the static-phase deck found no operating point in 5 of 48 runs at tt,
  against 2 of 48 with the old cell. A weak keeper (l = 84 nm) now holds each evaluation node high
  while the clock is low, and en low pulls both masters to an error. The reset-pulse deck now runs at
  tt and ss, and the static-phase deck fails 2 of 48 runs, as the old cell did. Those failures are
  not in the detector. In the two failing runs that were examined, ngspice first reported a singular
  matrix at an internal node of a switch in the precharge stage (Ncpw) in one and of a load device
  in the ring (Nloadpp) in the other, and then diverged on vz and on the ring's rails, which float
  while the ring is held off.
* The dummy inverter that matched the flag clock's load on fb was dropped. The flag clock is one fin
  on the ref pin, and without the dummy the static phase error with no mismatch moved by under
  0.03 ps at tt.

## Results

Bench pfdcp on the schematic, seeds 1 and 2, run with `signoff sim signoff/pll.toml pfdcp --corner
CORNER`. The figures before come from the same bench script on the 284-device cell, with the corner
set by hand and the precharge stage of that time.

| Figure | tt before | tt after | ss before | ss after | ff after |
|---|---|---|---|---|---|
| spe_ps | 5.66 | 9.94 | 10.61 | 12.25 | 12.38 |
| w_ps, w_ps_max | 51, 57 | 51, 51 | 75, 75 | 69, 75 | 33, 39 |
| w2_ps, w2_ps_max | 108, 114 | 102, 102 | 156, 156 | 144, 150 | 72, 78 |
| leak_na | 0.573 | 0.634 | 1.471 | 1.792 | 0.655 |
| mismatch_pct | 2.36 | 2.36 | 2.326 | 2.326 | 2.921 |
| kpd_ua | 39.4 | 39.17 | 29.59 | 29.39 | 53.34 |
| ngspice CPU (s) | 808 | 331 | 566 | 304 | 426 |

The CPU times come from a shared machine, and repeated runs of the same bench differed by up to a
third. The reset pulse at zero phase error (mean of up and dn) is 62 ps at tt and 85 ps at ss,
against 48 and 66 ps before. It was measured on a copy of the noise bench's reset-pulse deck run by
hand, since the noise bench itself needs scipy, which is not installed on this machine.

Without any mismatch draw the static phase error is -0.5 to 0.2 ps at tt and -3.6 to 3.3 ps at ss
over the three control voltages, against -1.6 to -0.7 and -5.7 to 0.9 ps before. The spread between
seeds comes from the pump. The bench draws mismatch in netlist order with the detector first, so the
pump's draws for a seed change whenever the detector's device count changes, and the before and after
columns compare only as samples. One such draw, from a 124-device version of this cell, gave seed 1
31 ps at tt and 20.4 ps at ss (0.35 V). At tt it stayed at 31 ps with the detector's own draws removed
and fell below 1 ps with the pump's removed, so that figure belongs to the pump.

At ff the old cell found no operating point in the static-phase run of seed 2 at 0.20 V. The new
cell completes the bench there.

The bench was not run at the crossings, and the seed sweep (seeds 1 to 10) was not run.
