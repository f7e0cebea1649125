# bogen

bogen is a per-tile clock PLL for a many-core accelerator on ASAP7. It is an integer-N charge-pump
loop that multiplies a 250 MHz reference by N = 8 to 15, so each tile clock moves between 2.00 and
3.75 GHz in 250 MHz steps, and it relocks after a retarget through a fast-lock preset. Before the
ring starts, a flash frequency-to-digital converter finds the control voltage that gives
N x 250 MHz, in a coarse conversion on five ladder levels and a fine one on their midpoints, and a
precharge stage sets the loop filter to the quarter tap between them. The circuits run from one 0.7 V
supply (0.665 to 0.735 V) from -40 to 125 C.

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
          --> band, pump code, ratio, tap select, enables, gate
```

This is a pre-layout design on the kit's predictive models. Every analog block is a hand-written
SPICE subcircuit in `spice/`, one cell a file, with the reason for each size beside the device.
Resistors and capacitors are ideal and scale with the corner's `rscale` and `cscale`, and every
internal net carries `cwire` of wire load. The logic is SystemVerilog in `rtl/`.

## Results

The figures below come from `signoff run signoff/pll.toml`, run by `bash .ci/run` on a clean clone
of commit a6ea24a (2026-12-21) with an empty HOME, which ended SIGNOFF OPEN with 19 of 20 rows met.
The whole of `.ci/run` took 16 minutes of wall time and 86 minutes of CPU on 8 cores. All transistor
figures are from the schematic (pre-layout); nothing is drawn.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| ring_low, slowest band at 0.20 V | at most 2.0 GHz | 1.07 | 0.71 | 1.67 | transistors, bench ring |
| ring_high, fastest band at 0.50 V | at least 3.9 GHz | 5.64 | 4.65 | 6.39 | transistors, bench ring |
| band_overlap | at least 10 % | 25.9 | 18.0 | 29.7 | transistors, bench ring |
| preset_error, ratios 8 to 15, seeds 1 and 2 | at most 10 % | 6.31 | 6.01 | 8.49 | transistors, bench preset |
| lock_time after a retarget, starts 10 % off | at most 600 ns | 422 | 406 | 370 | real-number loop around the logic, bench model |
| bandwidth over ratios and R/C spreads | 5 to 15 MHz | 7.50 to 11.68 | 6.24 to 9.79 | 7.80 to 12.08 | model, bench model |
| phase_margin | at least 50 deg | 54.9 | 51.9 | 55.5 | model, bench model |
| gate_pulse | at least 100 ps | 129.5 | 122.8 | 130.8 | transistors, bench obuf |
| static_phase, seeds 1 and 2 | at most 20 ps | | 5.37 | | transistors, bench pfdcp |
| jitter, 100 kHz to 125 MHz at 3.75 GHz | at most 5 ps | 7.39 (unmet) | | | estimate, bench noise |
| power at 3.75 GHz, converter off | at most 13 mW | 0.586 | | | transistors, lock run of bench loop |
| lock_typical, last 20 reference cycles | at most 25 ps | 1.18 | | | settling run of bench loop |
| lock_corners | at most 25 ps | 1.18 | 7.49 | 2.55 | settling run of bench loop |
| model_agreement, phase-step response | at most 20 % | 7.38 | 3.69 | 2.37 | real-number loop against the lock run and the settling run, the worse |
| logic_bench failures | 0 | 0 | | | logic against the real-number models |
| logic_reset unknown outputs | 0 | 0 | | | Icarus |
| flow violations, setup and hold slack | 0, at least 0, at least 0 | 0, 408.3 ps, 10.2 ps | | | routed logic, stock ORFS flow |

The loop bench uses the specification's two-run form at ratio 15. Its start is the main ring's own
staircase at the ladder levels in each band the search visits, taken as ideal replicas: band search,
fine answer and precharge run on transistors, and bench preset runs the converter itself and judges
its decisions. The settling run then holds pfd, cp, cpbias, lf, ladder, pre (off) and wdog on
transistors, with the oscillator and divider as one event-driven block that runs at the ring's rate
on the curve fitted to transistor runs of ring, divider and output buffers at the same corner, and
ends the acquisition boost by the logic's rule on the transistor detector's window flag. The lock
run holds every loop block on transistors for ten reference cycles, started at the lock voltage on
the fitted curve (within 0.02 % of 3.75 GHz) with the feedback about 20 ps late; from the fifth edge
the reference comes 40 ps later, so the error turns early. It must count 15 on every cycle, and the
charge on the filter after the late and the early edges must lie within a factor of two of the pump
current times the error: 0.92 and 1.05 at tt, 1.12 and 0.93 at ss, 0.90 and 1.06 at ff. The
real-number loop runs the same start and step with the ring curve the loop bench fits at that
corner, and is compared with the lock run edge by edge (7.38, 3.69 and 0.64 % at tt, ss and ff)
and with the settling run (2.43, 3.55 and 2.37 %); model_agreement takes the worse.

lock_time comes from the real-number models closed around `rtl/pll_ctrl.sv` in Icarus, fitted at
each corner from transistor runs of the ring, pump, filter, precharge, detector and divider, over
every ordered pair of ratios and a retarget abandoned by a second write. The replicas are set off
the main ring so that the worst start of the sweep is 10 % fast and 10 % slow, as the preset row
allows (+8.4 and -7.3 % at tt, +9.1 and -7.5 % at ss, +8.0 and -7.0 % at ff). The worst pair is
9 to 14 at tt (422 ns), 14 to 11 at ss (406 ns) and 8 to 12 at ff (370 ns). The acquisition boost
raises the pump to four times its code and halves R until the detector sees 16 clean comparisons,
which doubles the bandwidth at the same damping. The Python cycle model in `model/loop.py` is the
design calculator and gives the bandwidth and phase margin from the same fit and lf.sp's R, C1 and C2.

The jitter figure is an estimate from the ring's impulse sensitivity and device noise, since ngspice
devices are silent in transient.

CPU time of each bench (s) in that run:

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 62 | 62 | 73 |
| obuf | 44 | 42 | 46 |
| preset | 478 | 457 | 608 |
| model | 265 | 290 | 257 |
| loop | 533 | 491 | 563 |
| pfdcp | | 195 | |
| noise | 150 | | |
| logic | 49 | | |
| flow | 409 | | |

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The sign-off command `signoff` is a tool the project needs: it runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

On a fresh machine with the tools of the chip image (ngspice 45, the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Yosys, OpenROAD and `signoff`):

```
make loop        # the loop bench at tt from the preset state, its settling run plotted to doc/lock_tt.png
make test        # pytest of the measurement code, then signoff run signoff/pll.toml
```

Both make `build/venv` from requirements.txt on their first run. `bash .ci/run` installs the system
packages and runs `make test`.
`make bench BENCH=ring CORNER=ss` runs one bench at one corner while designing.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one cell a file; `fdc.sp` and `pll.sp` are the levels above |
| bench/ | the command benches and their measurement code; `decks/` holds the loop bench's plain decks |
| rtl/ | `pll_ctrl` and its parts |
| model/ | real-number models, loop analysis, noise budget |
| tb/ | SystemVerilog benches of the logic against the models |
| flow/ | ORFS configuration of the logic |
| signoff/ | `pll.toml`, the locked `pll.limits.toml`, and `pending` |
| tests/ | pytest of the measurement scripts, with `cases/`, `fixtures/` and `faults/` |
| doc/ | datasheet, design review, notes of design failures, plots |
