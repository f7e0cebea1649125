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
of commit 0dcbd9f (2026-12-21), which ended SIGNOFF OPEN. The whole of `.ci/run` took 25 minutes
of wall time and 117 minutes of CPU on 8 cores, and prints the CPU time of each bench. All transistor figures are from the schematic
(pre-layout); nothing is drawn.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| ring_low, slowest band at 0.20 V | at most 2.0 GHz | 1.07 | 0.71 | 1.67 | transistors, bench ring |
| ring_high, fastest band at 0.50 V | at least 3.9 GHz | 5.61 | 4.62 | 6.36 | transistors, bench ring |
| band_overlap | at least 10 % | 25.8 | 17.7 | 29.7 | transistors, bench ring |
| preset_error, ratios 8 to 15, seeds 1 and 2 | at most 10 % | 7.66 | 6.77 | no figure (replica sweep stops) | transistors, bench preset |
| lock_time after a retarget | at most 600 ns | 536 | 540 | no figure | Python loop model, bench model |
| bandwidth over ratios and R/C spreads | 5 to 15 MHz | 7.4 to 13.2 | 6.7 to 9.5 | no figure | model, bench model |
| phase_margin | at least 50 deg | 54.6 | 53.0 | no figure | model, bench model |
| gate_pulse | at least 100 ps | 129.5 | 122.8 | 130.9 | transistors, bench obuf |
| static_phase, seeds 1 and 2 | at most 20 ps | | 12.25 | | transistors, bench pfdcp |
| jitter, 100 kHz to 125 MHz at 3.75 GHz | at most 5 ps | 8.3 | | | estimate, bench noise |
| power at 3.75 GHz, converter off | at most 13 mW | 0.484 | | | transistors, lock run of bench loop |
| lock_typical, last 20 reference cycles | at most 25 ps | 17.2 | | | settling run of bench loop |
| lock_corners | at most 25 ps | 17.2 | 3.41 | no figure (replica sweep stops) | settling run of bench loop |
| model_agreement, phase-step response | at most 20 % | 11.3 | 4.87 | no figure | Python loop model against the settling run |
| logic_bench failures | 0 | 0 | | | logic against the real-number models |
| logic_reset unknown outputs | 0 | 0 | | | Icarus |
| flow violations, setup and hold slack | 0, at least 0, at least 0 | 0, 692 ps, 7.9 ps | | | routed logic, stock ORFS flow |

The loop bench uses the specification's two-run form. Its preset deck runs the converter,
ladder and precharge stage on transistors at ratio 15. The settling run then holds pfd, cp, cpbias,
lf, ladder, pre (off) and wdog on transistors, with the oscillator and divider as one event-driven
block on the curve fitted to transistor runs of ring, divider and output buffers at the same
corner, for 100 reference cycles from a 0.6 ns starting phase error. The lock run holds every loop
block on transistors for five reference cycles, started in lock, and must show a divide count of 15
and a correction of the sign that the first edge error asks for. In the run above the preset left
the ring 4.97 % fast at tt, the loop came inside 25 ps after 233 ns and held 17.2 ps over the last
20 cycles (doc/lock_tt.png, from `signoff sim` of the same bench at tt). The lock run started
21.5 ps late, raised vctl by 0.193 mV in its first cycle and ran at 3.748 GHz on 0.484 mW. At ss
the preset left the ring 0.41 % slow and the loop came inside 25 ps after 257 ns. The bench took
1066 s of CPU at tt and 977 s at ss in that run, about half of it in the preset deck,
but 1452 s and 1317 s in the clean-clone run of 4be9f28 before it, with the same loop bench. CPU
time on this host moved by about a third between the two runs, so the 20 minutes a corner that the
bench is allowed stays listed in `signoff/pending`.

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
