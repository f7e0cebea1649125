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
of commit 3639c92 (2026-12-21), which ended SIGNOFF OPEN. The whole of `.ci/run` took 47.5 minutes of
wall time and 256 minutes of CPU on 8 cores, and prints the CPU time of each bench. All transistor
figures are from the schematic (pre-layout); nothing is drawn.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| ring_low, slowest band at 0.20 V | at most 2.0 GHz | 1.07 | 0.71 | 1.67 | transistors, bench ring |
| ring_high, fastest band at 0.50 V | at least 3.9 GHz | 5.64 | 4.66 | 6.39 | transistors, bench ring |
| band_overlap | at least 10 % | 25.9 | 18.0 | 29.7 | transistors, bench ring |
| preset_error, ratios 8 to 15, seeds 1 and 2 | at most 10 % | 7.25 | 5.99 | no figure (no operating point) | transistors, bench preset |
| lock_time after a retarget | at most 600 ns | 586 | 514 | 458 | real-number loop around the logic, bench model |
| bandwidth over ratios and R/C spreads | 5 to 15 MHz | 6.2 to 11.5 | 6.5 to 9.8 | 7.8 to 12.7 | model, bench model |
| phase_margin | at least 50 deg | 51.9 | 52.4 | 55.5 | model, bench model |
| gate_pulse | at least 100 ps | 129.4 | 122.7 | 130.8 | transistors, bench obuf |
| static_phase, seeds 1 and 2 | at most 20 ps | | 7.69 | | transistors, bench pfdcp |
| jitter, 100 kHz to 125 MHz at 3.75 GHz | at most 5 ps | 7.4 | | | estimate, bench noise |
| power at 3.75 GHz, converter off | at most 13 mW | 0.485 | | | transistors, lock run of bench loop |
| lock_typical, last 20 reference cycles | at most 25 ps | 3.81 | | | settling run of bench loop |
| lock_corners | at most 25 ps | 3.81 | 5.76 | 0.53 | settling run of bench loop |
| model_agreement, phase-step response | at most 20 % | 9.50 | 13.4 | 10.6 | real-number loop against the settling run |
| logic_bench failures | 0 | 0 | | | logic against the real-number models |
| logic_reset unknown outputs | 0 | 0 | | | Icarus |
| flow violations, setup and hold slack | 0, at least 0, at least 0 | 0, 727 ps, 13.2 ps | | | routed logic, stock ORFS flow |

The loop bench uses the specification's two-run form at ratio 15. Its preset deck takes the band
search and the fine answer from the replica frequencies, precharges the filter from the low end of
the control range and measures the main ring there, all on transistors; bench preset runs the
converter itself and measures its decisions. The settling run then holds pfd, cp, cpbias, lf,
ladder, pre (off) and wdog on transistors, with the oscillator and divider as one event-driven block
on the curve fitted to transistor runs of ring, divider and output buffers at the same corner. It
starts from the release: ring, divider and detector leave reset on one reference edge, and the first
feedback edge comes where the fitted ring puts it, N ring cycles later. The lock run holds every
loop block on transistors for five reference cycles, started in lock, and must show a divide count
of 15 and a correction of the sign that the first edge error asks for. The real-number loop, run on
the same fit from the same release, is compared with the settling run edge by edge for
model_agreement. In the run above the preset left the ring 1.63 % slow at tt, 1.51 % fast at ss and
0.08 % slow at ff, and the loop came inside 25 ps after 181 ns at tt, 197 ns at ss and 141 ns
at ff. The loop bench took 1329 s of CPU at tt, 1147 s at ss and 1518 s at ff, over the 20 minutes a
corner it is allowed at tt and ff, and the whole run took 256 minutes of CPU against 180; both are
listed in `signoff/pending`.

lock_time comes from the real-number models closed around `rtl/pll_ctrl.sv` in Icarus, fitted at
each corner from transistor runs of the ring, pump, filter, precharge, detector and divider, over
every ordered pair of ratios and a retarget abandoned by a second write, with the replicas 5 % fast
and 5 % slow. The Python cycle model in `model/loop.py` is the design calculator and gives the
bandwidth and phase margin from the same fit.

The jitter figure is an estimate from the ring's impulse sensitivity and device noise, since ngspice
devices are silent in transient.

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

`bash .ci/run` installs the Python packages into `build/venv` and runs `make test`.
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
