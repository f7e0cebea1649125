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
of commit d8ee855 (2026-12-22) with an empty HOME, which ended SIGNOFF PASS: every row that
signoff judges is met. The parts of the specification not built yet are listed in `signoff/pending`. The whole of `.ci/run`
took 22 minutes of wall time and 141 minutes of CPU on 8 cores. All transistor figures are
from the schematic (pre-layout); nothing is drawn.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| ring_low, slowest band at 0.20 V | at most 2.0 GHz | 1.44 | 1.25 | 1.61 | transistors, bench ring |
| ring_high, fastest band at 0.50 V | at least 3.9 GHz | 5.61 | 4.61 | 6.41 | transistors, bench ring |
| band_overlap | at least 10 % | 40.3 | 34.5 | 36.7 | transistors, bench ring |
| preset_error, ratios 8 to 15, seeds 1 and 2 | at most 10 % | 4.55 | 4.43 | 6.34 | transistors, bench preset |
| lock_time after a retarget, starts 10 % off | at most 600 ns | 342 | 426 | 366 | real-number loop around the logic, bench model |
| bandwidth over ratios and R/C spreads | 5 to 15 MHz | 6.86 to 11.44 | 6.69 to 9.23 | 7.85 to 12.43 | model, bench model |
| phase_margin | at least 50 deg | 53.5 | 53.1 | 55.6 | model, bench model |
| gate_pulse | at least 100 ps | 128.1 | 123.8 | 129.4 | transistors, bench obuf |
| static_phase, seeds 1 and 2 | at most 20 ps | | 4.48 | | transistors, bench pfdcp |
| jitter, 100 kHz to 125 MHz at 3.75 GHz | at most 5 ps (stretch 4) | 2.07 | | | estimate, bench noise |
| power at 3.75 GHz, converter off | at most 13 mW | 1.55 | | | transistors, lock run of bench loop |
| lock_typical, last 20 reference cycles | at most 25 ps | 4.62 | | | settling run of bench loop |
| lock_corners | at most 25 ps | 4.62 | 12.8 | 1.72 | settling run of bench loop |
| model_agreement, phase-step response | at most 20 % | 8.09 | 9.69 | 10.04 | real-number loop against the lock run and the settling run, the worse |
| logic_bench failures | 0 | 0 | | | logic against the real-number models |
| logic_reset unknown outputs | 0 | 0 | | | Icarus |
| flow violations, setup and hold slack | 0, at least 0, at least 0 | 0, 450.9 ps, 14.4 ps | | | routed logic, stock ORFS flow |

The project's own rows hold the figures that the plan sets for the blocks:

| Row | Bound | tt | ss | ff | Source |
|---|---|---|---|---|---|
| window_margin, converter window | at least 5 % | 12.58 | 9.49 | 13.58 | transistors, bench ring |
| div_count, ratio errors at the ring's top rate | 0 | 0 at 5.88 GHz | 0 at 4.66 GHz | 0 at 6.90 GHz | transistors, bench div |
| div_release, first edge after N clock edges | 0 errors | 0 | 0 | 0 | transistors, bench div |
| div_power | at most 500 uW | 9.4 | 8.1 | 11.4 | transistors, bench div |
| wdog_fast and wdog_slow, watchdog period | 950 to 4000 ps | 1963.9 | 3612.4 | 1013.4 | transistors, bench div |
| wdog_power | at most 50 uW | 8.3 | 4.9 | 14.6 | transistors, bench div |
| pre_error, settled error at the worst tap | at most 8.3 mV | 0.49 | 0.68 | 1.41 | transistors, bench pre |
| pre_time, precharge time at the worst tap | at most 45 ns | 28.7 | 41.9 | 18.1 | transistors, bench pre |
| pre_leak, leakage with pre off | at most 10 nA | 0.10 | 1.64 | 0.12 | transistors, bench pre |

The loop bench uses the specification's two-run form at ratio 15. Its start is the main ring's own
staircase at the ladder levels in each band the search visits, taken as ideal replicas: band search,
fine answer and precharge run on transistors, and bench preset runs the converter itself and judges
its decisions. The settling run then holds pfd, cp, cpbias, lf, ladder, pre (off) and wdog on
transistors, with the oscillator and divider as one event-driven block that runs at the ring's rate
on the curve fitted to transistor runs of ring, divider and output buffers at the same corner, and
ends the acquisition boost by the logic's rule on the transistor detector's window flag. The lock
run holds every loop block on transistors for ten reference cycles, started at the lock voltage on
the fitted curve (within 0.02 % of 3.75 GHz) with the feedback about 25 ps late; from the fifth edge
the reference comes 40 ps later, so the error turns early. It must count 15 on every cycle, and the
charge on the filter after the late and the early edges must lie within a factor of two of the pump
current times the error: 0.88 and 1.07 at tt, 1.01 and 0.98 at ss, 0.88 and 1.11 at ff. The
real-number loop runs the same start and step with the ring curve the loop bench fits at that
corner, and is compared with the lock run edge by edge (8.09, 9.69 and 10.04 % at tt, ss and ff)
and with the settling run (1.84, 2.38 and 1.34 %); model_agreement takes the worse.

lock_time comes from the real-number models closed around `rtl/pll_ctrl.sv` in Icarus, fitted at
each corner from transistor runs of the ring, pump, filter, precharge, detector and divider, over
every ordered pair of ratios and a retarget abandoned by a second write. The replicas are set off
the main ring so that the worst start of the sweep is 10 % fast and 10 % slow, as the preset row
allows (replicas +8.3 and -6.8 % at tt, +9.5 and -7.9 % at ss, +8.1 and -6.4 % at ff). The worst
pair is 8 to 12 at tt (342 ns), 15 to 13 at ss (426 ns) and 8 to 13 at ff (366 ns). The acquisition boost raises the pump to four times its
code and halves R until the detector sees 16 clean comparisons, which doubles the bandwidth at the
same damping. The Python cycle model in `model/loop.py` is the design calculator and gives the
bandwidth and phase margin from the same fit and lf.sp's R, C1 and C2.

The jitter figure is an estimate, since ngspice devices are silent in transient: the ring's impulse
sensitivity from charge kicks (checked for linearity at four times the charge on every run) and
each device's .noise at 20 bias points of the cycle, shaped by the linear loop. By source at tt:
ring cells 0.84 ps (headers 0.49), ring bias 1.23, filter resistor 1.29, pump 0.61, detector 0.15
and divider 0.11 ps; there is no reference buffer cell. doc/phase_noise_tt.png plots it.

CPU time of each bench (s) in that run:

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 76 | 73 | 88 |
| obuf | 57 | 53 | 59 |
| div | 185 | 201 | 200 |
| pre | 82 | 107 | 75 |
| preset | 852 | 617 | 1199 |
| model | 301 | 312 | 308 |
| loop | 794 | 700 | 802 |
| pfdcp | | 237 | |
| noise | 350 | | |
| logic | 60 | | |
| flow | 562 | | |

The preset bench at ff is at the 20 minutes a bench may take at one corner (listed in
`signoff/pending`).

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
`make bench BENCH=ring CORNER=ss` runs one bench at one corner while designing. Longer runs, recorded
in doc/ rather than run by CI, have targets of their own: `make noise` (the noise bench and its plot),
`make fit` (the fit the logic bench runs on), `make crossings`, `make wires` (every bench at 1x and 2x
wire load), `make sweep-pfdcp` and `make sweep-preset`.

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
