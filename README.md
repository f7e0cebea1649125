# bogen

bogen is a per-tile clock PLL for a many-core accelerator on ASAP7. It is an integer-N charge-pump
loop that multiplies a 250 MHz reference by N = 8 to 15, so each tile clock moves between 2.00 and
3.75 GHz in 250 MHz steps, and it relocks after a retarget through a fast-lock preset. Before the
ring starts, a flash frequency-to-digital converter finds the control voltage that gives
N x 250 MHz, and a precharge stage sets the loop filter to it. The circuits run from one 0.7 V
supply (0.665 to 0.735 V) from -40 to 125 C.

```
 ref --+-------> pfd --up,dn--> cp --+-- vctl --> ring ---------p0..p7---------> obuf --> ck0 ck90
       |          ^  | win,win2  ^   |            (4 dual-loop cells,          (gate)    ck180 ck270
       |       fb |  v         cpbias lf (vz)      8 bands, replica bias)
       |          +-- div <----------|----------------- p0 ----+
       |            (3 x 2/3)        |
       |                            pre <-- tap -- ladder (V1..V5, midpoints, vdd/2)
       |                                              | V1..V5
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

RESULTS_TABLE

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The sign-off command `signoff` is a tool the project needs: it runs every bench at the typical,
slow and fast corners and holds each figure to the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

On a fresh machine with the tools of the chip image (ngspice 45, the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Yosys, OpenROAD and `signoff`):

```
make loop        # the transistor loop at tt from the preset state, plotted to doc/lock_tt.png
make test        # pytest of the measurement code, then signoff run signoff/pll.toml
```

`bash .ci/run` installs the Python packages into `build/venv` and runs `make test`.
`make bench BENCH=ring CORNER=ss` runs one bench at one corner while designing.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one cell a file; `fdc.sp` and `pll.sp` are the levels above |
| bench/ | the command benches and their measurement code; `behave/` holds behavioural cells for closing the loop by stages |
| rtl/ | `pll_ctrl` and its parts |
| model/ | real-number models, loop analysis, noise budget |
| tb/ | SystemVerilog benches of the logic against the models |
| flow/ | ORFS configuration of the logic |
| signoff/ | `pll.toml`, the locked `pll.limits.toml`, and `pending` |
| tests/ | pytest of the measurement scripts, with `cases/`, `fixtures/` and `faults/` |
| doc/ | datasheet, design review, notes of design failures, plots |
