# Block benches at the crossings

CI runs every bench at three corners, each of which moves process, supply, temperature and passives
together: ss is slow, 0.665 V, 125 C with R and C 20 % high, and ff is fast, 0.735 V, -40 C with R and C
20 % low. A block can still fail where the specification's ranges cross the other way, so each
block's shortest bench runs once, outside CI, at four crossings:

* slow and cold (ss_cold),
* fast and hot at the low supply (ff_hot_low),
* passives against transistors, with R and C at the other end of their spread from the transistor
  corner (ss_rc_low and ff_rc_high).

The benches are ring, obuf, pfdcp, pre and div. The preset, model, loop and noise benches are not
run here because they are long. The converter's own cells (rring, fwin, fvc, fcmp and ftime) appear
only in the preset bench, so they have not been run at any crossing.

## How they run

`make crossings` runs `bench/crossings.py run`, which calls `signoff sim` once for each bench and
crossing, with the crossing's base corner and the moved settings as `--at` values (for example
`signoff sim signoff/pll.toml ring --corner ff --at temp=125 --at vdd=0.665`). signoff sim accepts
supply, temperature and any corner parameter with `--at`, so a crossing needs no corner of its own in
the locked limits file. signoff then writes the header (model card, `.temp`, `vdd`, `rscale`, `cscale`
and `cwire`) and sets the SIGNOFF_* environment that bench/spice.py reads, the corner keeps its name
(ss or ff), and the rows that hold at that corner are judged by signoff as usual. We checked the
header of each run. The benches that key a setting on the corner's name keep the base corner's value,
so div clocks the divider at 3.9 GHz at both ss crossings and at 5.4 GHz at both ff crossings, and the
ring bench takes its frequency guesses and time step from the base corner.

`bench/crossings.py record` then reads every run's figures, exit code, CPU time and signoff's row
table, and writes the section below. A bench that fails is recorded with its error, and the run goes
on with the next one.

## Findings

The runs below were made on the cells of main at 8b901a9 (the commit named in the results has the
same spice/ files). Every locked row that the five benches print held at every crossing, except that
gate_pulse was not measured at ss_rc_low because bench obuf stopped there.

| Block | Crossing | What was seen | Who mends it |
|---|---|---|---|
| obuf | ss_rc_low | The bench stopped with "ck270: no pulse after the gate opened". The buffer opens, but its first ck270 edge after the last opening came 805 ps after the gate edge, 5 ps after the bench's reset at 800 ps. The worst opening latency is 767 to 805 ps at all four crossings, about three ring periods (doc/notes/junction-obuf-opening-latency.md). | obuf bench |
| ring | ff_hot_low | The converter-window margin is 4.65 % at ratio 10, under the 5 % that the design review asks at every corner and crossing (case 2). The band rows hold (1.41 to 5.18 GHz, overlap 23 %). | vco_cell, ladder |
| cp | ss_rc_low | The boost codes fall 18.8 % below code x Iu (boost_iu_pct), and 11.7 % at ff_hot_low, against the 10 % that the open boost_pump_range item asks. Up/down mismatch reaches 9.8 % and the dummy branch sits 40.9 mV off vctl there, and the static phase error rises to 13.0 ps (row limit 20 ps). | cp |
| pfd | all | The lock window W spans 33 ps (ff_rc_high) to 75 ps (ss_rc_low) over the crossings, and 2W spans 72 to 150 ps. No row bounds W, so this is for the lock detector's owner to weigh. | pfd, logic |

The precharge stage settled within 1.44 mV of every tap at every crossing and took at most 45.2 ns
(ss_cold). Its off-state leakage onto the filter was at most 2.70 nA (ff_hot_low). The divider
counted every ratio at both clock rates at every crossing.

Note that `signoff sim` judges every row of a bench at the corner it is given, so static_phase, which
the limits file sets at ss alone, is also judged at the ff crossings here. Those verdicts are
printed for information.

## Results
