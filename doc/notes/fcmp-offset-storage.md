# fcmp: offset storage that holds where the comparator decides

## Design

Each of the converter's comparators decides whether its replica integrator fell further than its
target integrator. Both inputs come from fvc: they are clamped to vdd while the integrators reset, then
fall by the integrator swing (168.6 mV at tt, 98.8 mV at ss, 249.8 mV at ff, a third to a half of that
after a loss of reference) and are held when the comparator decides. So the inputs always start from
the same level, but the comparator decides 100 to 250 mV lower, and whatever stores the offset must
hold over that fall.

fcmp now has three preamplifier stages and the latch, and stores every offset while a decision is held
(ck high, the latch's nor output dec low):

| Part | What it does while a decision is held | At the decision |
|---|---|---|
| First stage (Npa, Npb) | inputs coupled through 20 fF, each device tied as a diode, so its gate stores its own threshold | the gates fall with the inputs, and the stored threshold cancels at any level |
| First stage tail (Nsink, Nbias, rbias) | 5 uA from a mirror fed from vdd | the current, and so the gain, holds as the tail node falls |
| Second and third stages (Nsa, Nsb, Nwa, Nwb) | each coupled from the stage before through 10 fF and tied as diodes like the first | see only the change since the auto-zero, at their own fixed level |
| Latch inputs (c, d) | coupled from the third stage through 20 fF, held at the mirror's bias level (0.37 V) | float, and the latch decides on the change alone |

The gains of the three stages (about 3, 4 and 4) divide the latch's own offset, which is not
stored, by about 35 at ss. Holding c and d at the bias level instead of vss puts the latch's PMOS input pair
near its threshold, where its gain is high against the offset of the cross-coupled pair. The bias
comes from vdd, not from ftime's ib, so it does not move while the reference is lost. The cell has
46 devices (34 before), so the converter's conversion deck grows by 60.

## What failed

A preset at tt, ratio 12, with an ordinary mismatch draw (comparator 4 with Npa at +2.51 mV and Npb
at -17.64 mV, 3.3 sigma on Npb) read replica 4, 11 % fast, as slow, and the ring started 13.2 %
off against the 10 % limit. The old fcmp stored its single preamplifier's offset at its outputs
(coa and cob onto the latch inputs, cleared to vss while a decision was held), but the stored value
did not cancel the offset at the decision.

## Cause

Measured first with a DC sweep of the old preamplifier alone, then in the comparator testbench
(`bench/comparator.py`, below) with fixed draws. The old preamplifier had a 20 kOhm tail, so with
both inputs at vdd its input pair sat in triode (outputs at 0.446 V, tail node at 0.406 V at tt).
Its gain was 0.83 at the auto-zero and 4.33 where it decided at tt (0.58 and 3.21 at ss, 0.92 and
4.51 at ff). Output offset storage leaves (1 - A_az/A_dec) of a threshold shift, about 80 %.

| Check (old fcmp, tt unless named) | Gain model (DC) | Testbench |
|---|---|---|
| +7.5 mV on Npb | -3.69 % of the fall | -3.75 % |
| -7.5 mV on Npb | +3.48 % | +3.65 % |
| +7.5 mV on Npb, ss | -6.30 % | -6.45 % |
| failing draw on comparator 4 | | +9.40 % (ss +16.62 %, ff +6.33 %) |

The model and the testbench agree within the 3 % that the hold loses of the swing, so the gain
change is the cause. The other two suspects were measured as well. The preamplifier's outputs sat
at 0.53 V at the decision at tt, far from vdd, so nothing clipped near the trip. The latch's reset
kick left 0.1 mV between c and d with the 7.5 mV draw at tt, which is 0.02 mV at the input.
These two and the figures that follow in this section ran with a 2 ns auto-zero. With a fall of only 10 mV, the 7.5 mV draw still moved the trip by 5.1 mV, where the gain model gives
2.0 mV. We take the rest to come from the very low gain near vdd (0.83 to 1.15), against which the
release charge on c and d (0.5 mV between them) counts, but did not follow it further.

The latch's own offset was not stored and reached the input divided by the gain at the decision.
At ss one sigma on a cross-coupled PMOS (Nxp1, two fins) moved the trip by 2.65 % and one sigma
on an input PMOS (Nic) by 0.83 %.

Without mismatch the old fcmp's trip was +0.03 % of the swing at tt, +0.08 % at half the swing and
+0.16 % at a third. The comparator is therefore not the reason why the preset moves from 0.9 % to
4.6 % after a loss of reference without mismatch. With mismatch, the old fcmp's offset as a share
of the swing grew as the swing shrank.

## The comparator testbench

`python3 bench/comparator.py --corner ss --seeds 1,2,3` (or under signoff at the corner in force)
runs the five comparators of the converter in one deck. Each input is driven like fvc's output: a
source behind 15 kOhm, the sample switch, the 50 fF hold and the PMOS clamp, with ck, the clamp and
the switch from kit inverters and each q loaded by one logic input. A cycle clamps and auto-zeroes
for 4 ns, releases, lets both sources fall by the swing over 1 ns, holds, and raises ck 20 ps later.
q is read 0.6 ns after ck. Each comparator's replica swing moves by a successive approximation over
9 cycles (8 %, 4 %, ... of the swing), so a run gives all five trips to 0.016 % in 62 ns of
simulated time. The trip is the replica's shortfall against the target swing, as a share of the
target swing, at which q changes: positive means that the comparator reads slow for a replica that
is that much fast.

The draws are mismatch.by_path's under xcmp1 to xcmp5, the same paths as in the converter's
conversion deck, and `--plant xcmp4/npb=-17.64m` fixes a draw on named devices. A run that stops on a time step too small runs once more at 2 ps. That happened for seeds 15 and 19 at
ff, at full and at half swing, where the first decision, on equal inputs, was nearly balanced.
Each run starts from the node voltages of a first point solved with a 1 GOhm shunt, since at ff and
-40 C no operating point is found at 1 TOhm while ck is low. On the old fcmp at tt with planted draws,
gear at 5 ps gave every trip within 0.011 % of trap at 1 ps (trap at 5 ps stopped on a time step
too small). On the new fcmp at ss, an 8 ns auto-zero gave the same trips as the 4 ns one
to the 0.016 % that the search resolves. A run costs about 25 to 30 s of CPU.

## Attempts

Each figure is the shift of the trip with the failing draw on comparator 4, from one run of the
comparator testbench with planted draws (schematic), at full swing unless named.

| Attempt | tt | ss | ff | Result |
|---|---|---|---|---|
| old fcmp (output storage, resistive tail) | +9.38 % | +16.59 % | +6.30 % | the fault |
| input storage on a constant-current first stage, second stage fed directly, c and d to vss | +0.02 % | +0.59 % | -0.29 % | ss out, since the first stage's stored offset set the second stage's two sides apart |
| as above, 10 fF onto the latch | | +0.73 % | | worse |
| as above, 40 fF onto the latch | | +0.42 % | | better |
| as above, second stage at half the load and twice the current | | +0.34 % | | better |
| both (committed first) | 0.00 % | +0.28 % | -0.28 % | ss half swing +0.71 %, one sigma on Nxp1 at ss -0.58 % |
| c and d held at the bias level | -0.06 % | +0.21 % | trip -0.29 % | one sigma on Nxp1 at ss -0.11 %, ss half swing +0.53 % |
| twice the input PMOS of the latch | | +0.31 % | | Nic per sigma 0.23 % for 0.30 %, not kept |
| second stage coupled and stored at its gates | -0.12 % | 0.00 % | -0.37 % | ss half swing 0.00 %, ff out |
| first stage loads 45 kOhm, second 32 kOhm, 20 fF onto the latch | -0.09 % | -0.03 % | -0.25 % | seeds at ss: worst 1.26 % at full swing, 2.51 % at half (below) |
| second stage loads 44 kOhm | | -0.03 % | | Nic per sigma at ss 0.23 % for 0.26 %, too little |
| a third stage like the second (kept) | -0.12 % | -0.03 % | -0.22 % | Nic per sigma at ss 0.075 % |

The second and third rows ran with a 2 ns auto-zero. The first stage stored at its gates settles
more slowly at ss, so from the fourth row on the testbench auto-zeroes for 4 ns. The figures of the old
fcmp in the tables below are from the final testbench.

## Results

Schematic figures from `bench/comparator.py` on commit adba20b (gear, 5 ps, 9 cycles), the two-stage
cell of 7ab338e on the same testbench, and the old fcmp on it with 12 cycles over 32 %. Planted
draws are one sigma of each device: Nic 2.65 mV, Nxp1 and Nsa 5.3 mV.

| Trip (% of the swing) | tt | ss | ff | ss, half swing | tt, half | ff, half |
|---|---|---|---|---|---|---|
| no mismatch | -0.014 | -0.014 | -0.014 | -0.014 | -0.014 | -0.015 |
| failing draw on comparator 4 | -0.138 | -0.044 | -0.232 | -0.014 | -0.075 | -0.108 |
| shift by the failing draw | -0.12 | -0.03 | -0.22 | 0.00 | -0.06 | -0.09 |
| one sigma on Nic | -0.014 | -0.075 | -0.014 | -0.138 | -0.044 | -0.015 |
| one sigma on Nxp1 | -0.014 | -0.044 | -0.014 | -0.075 | -0.014 | -0.015 |
| one sigma on Nsa | -0.014 | -0.014 | -0.014 | -0.014 | -0.014 | -0.015 |
| two stages, one sigma on Nic | -0.107 | -0.263 | -0.044 | -0.545 | -0.200 | -0.076 |
| old fcmp, no mismatch | +0.028 | +0.028 | +0.028 | +0.076 | | |
| old fcmp, failing draw | +9.403 | +16.622 | +6.325 | +29.950 | | |
| old fcmp, +7.5 mV on Npb | -3.747 | -6.450 | -2.544 | -11.951 | | |

Seeds 1 to 30, every device of the five comparators drawn (150 trips a column):

| Full draws | tt | ss | ff | ss, half swing | tt, half | ff, half |
|---|---|---|---|---|---|---|
| sigma (%) | 0.051 | 0.117 | 0.061 | 0.226 | 0.089 | 0.336 |
| worst (%) | -0.169 | -0.450 | +0.139 | -0.888 | -0.357 | -4.015 |
| mean (%) | -0.006 | -0.013 | -0.008 | -0.023 | -0.005 | -0.036 |
| trips beyond 1 % | 0 | 0 | 0 | 0 | 0 | 1 |
| two stages, sigma (%) | 0.149 | 0.428 | 0.090 | 0.847 | 0.288 | 0.145 |
| two stages, worst (%) | +0.450 | +1.263 | +0.263 | +2.513 | +0.857 | -0.482 |
| two stages, trips beyond 1 % | 0 | 4 | 0 | 36 | 0 | 0 |
| old fcmp, sigma (%) | 3.43 (seeds 1 to 10) | 7.03 | | | | |
| old fcmp, worst (%) | -9.17 | -21.45 | | | | |
| old fcmp, trips beyond 1 % | 37 of 50 | 129 of 150 | | | | |

Without mismatch every trip is within 0.02 % of the swing. The failing draw moves its comparator's
trip by at most 0.22 % (ff) at every corner and at half the swing, against 0.3 % allowed. With full
draws 899 of the 900 trips of seeds 1 to 30 lie within 1 % of the swing (worst 0.89 %, at ss with
half the swing). The spread is widest at ss, where the swing is smallest.

One trip is not understood. At ff with half the swing, comparator 3 of seed 15 read -4.015 %: the
second decision of its search read fast although the replica swing was 4 % (5 mV) larger than the
target's, and the search could not come back from it. Without it the column gives sigma 0.076 % and
worst -0.263 %. The same seed at full swing reads -0.015 %. Seeds 15 and 19 at ff, at both swings,
stopped on a time step too small at the first, balanced decision and ran again at 2 ps. Planting
that comparator's largest draws alone (Nrd1 at +60 mV, 4 sigma, and Nga at +32 mV) on a nominal
comparator gives -0.015 %, so the cause, in the cell or in the testbench's start, is open.

The comparator no longer depends on ftime's ib, and its trip without mismatch holds at half the
swing, so the lost-reference case sees the same comparator. The preset's move from 0.9 % to 4.6 %
after a loss of reference comes from elsewhere in the converter.

## In the converter

One coarse conversion through `preset.conversion()` at tt, seed 1, ratio 12, band 4 (the band the
composition searches for ratio 12 at seed 1), on the old fcmp and on the new one (adba20b). Both
read 11000, which is the code of the replicas' own frequencies, since level 3 is 3.3 % fast at this
seed. The integrators' swings agree to 0.001 mV between the two runs, and the held difference at
the comparator inputs (held_mv) by 0.1 mV at most (40.57, 15.31, -7.77, -15.95 and -25.45 mV against
40.68, 15.34, -7.79, -15.98 and -25.54 mV). The new fcmp's run:

| Level | Replica (GHz) | Target swing (mV) | Replica swing (mV) | implied_err_pct | q |
|---|---|---|---|---|---|
| 1 | 2.3925 | 165.17 | 207.13 | -0.006 | 1 |
| 2 | 2.7236 | 164.44 | 180.21 | +0.510 | 1 |
| 3 | 3.1000 | 166.54 | 158.54 | +1.658 | 0 |
| 4 | 3.3420 | 164.94 | 148.45 | -0.260 | 0 |
| 5 | 3.5962 | 163.96 | 137.55 | -0.563 | 0 |

The preset bench as it stood before its comparator case (`signoff sim signoff/pll.toml preset
--corner tt`, seeds 1 and 2, commit adba20b) gave err_pct 5.434, chain_err_pct 5.434, swing_mv
168.60, decision_err_pct 1.133, wrong_decisions 0 and window_err_cycles 0.0507 on the new fcmp,
with its conversion at seed 2, ratio 15 reading 11000, the same figures as the two-stage cell of
7ab338e. That bench composed its row from the replicas with exact decisions, so it did not see the
comparator beyond its conversion. With the comparator case (doc/notes/preset-comparator-case.md)
the bench now runs the failing draw in the converter at every corner.
