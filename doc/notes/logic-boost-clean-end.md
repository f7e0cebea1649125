# logic: the boost ended in the loop's overshoot

## What failed

The boost lasted a fixed 48 reference cycles (BOOST_CYCLES) from the release, wherever the loop then
was. In a cycle-by-cycle run of the loop model (model/loop.py with the pump and filter switched at
the boost's end, model/fit_tt.params, model) at ratio 14 in band 5, with R and C at 1.2 and the ring
started 10 % slow, the boost ended in the overshoot with -24.3 ps of phase error. In normal mode the
error grew to -56.5 ps, past W, and restarted the lock count, so settling took 364 ns. Over the
bands the search stores with the replicas up to 10 % off and the four spreads, the worst settling was
488 ns with the loop gain 20 % lower. These runs are not part of the repository. The fixed length
also put a floor under every lock. In the logic bench every preset retarget took 347 to 387 ns, even
from a good preset (`python3 bench/logic.py` on main, model).

## Cause

At the switch the filter keeps its charge while the pump's current drops to a quarter and R doubles,
so Icp R halves and the phase error that goes with the same filter state roughly doubles. Whether
that error crosses W depends on where in its overshoot the loop happens to be on cycle 48, which
nothing in the logic looked at.

## Fix

The boost now ends on the loop's state. It falls on the first reference edge that sees BOOST_CLEAN
(16) comparisons in a row without win, but not before BOOST_MIN (16) cycles from the release, and at
BOOST_MAX (64) cycles at the latest. A write and a loss of reference still end it at once. The clean
comparisons are counted in clean_count, which saturates at BOOST_CLEAN - 1 during the boost and
restarts at zero on the edge the boost falls, so lock is still counted over LOCK_CYCLES comparisons
in normal mode. The cycle count is the state timer, which starts at the release, so no flip-flop was
added for the boost. The first flag after the release always reads as an error, so with these values
the boost lasts at least 17 cycles and BOOST_MIN does not bind. It is kept as a parameter, and case
boost_min checks it on logic built with BOOST_CLEAN = 4.

In the same cycle model (clean-run end after 16 to 64 cycles, model) the worst settling over the
four R and C spreads and starts 10 % off was 320, 320 and 380 ns at full, 0.9 and 0.8 of the loop
gain, and 132 ns from an accurate preset.

## Results

The clean-run figures come from `python3 bench/logic.py` on model/fit_tt.params (model), with
20,025 checks, 0 failures and the 4 listed misses of logic-probe-direction.md, in 100.6 s of CPU.
The fixed-length column is the same bench on main, or for cases that main lacks, a copy of this
logic that ends the boost after 48 cycles, run with this testbench (model).

| Preset retargets | Fixed 48 cycles | Clean-run end |
|---|---|---|
| case retarget, 10 retargets | 355 to 363 ns | 255 to 315 ns |
| worst over the cases that both benches run | 387.0 ns (drift) | 315.0 ns (retarget and bottom_interval_kept) |
| case boost_clean, ratio placed on tap t3 | not run | 238.5 to 270.5 ns |
| cases replicas_fast and replicas_slow | 355.0 to 367.0 ns (copy with 48 cycles) | 323.0 to 419.0 ns |

With the replicas 10 % off the clean-run end is not always faster. A preset 10 % off takes most of
a fixed boost to settle, and the loop then needs 16 clean comparisons to leave the boost and 16 more
for lock, where the fixed 48 cycles often ended on a loop that had already settled. The replicas
cases took 323.0 to 419.0 ns with the clean-run end and 355.0 to 367.0 ns with the boost ended after
48 cycles, and 5 of the 16 retargets were slower. Run again by hand with lf.rscale and lf.cscale at
1.2 appended to the fit, every retarget was slower, 371.0 to 407.0 ns against 355.0 to 371.0 ns, and
the fixed 48 cycles did not restart the lock count at ratio 14 in band 5 in these models. The
clean-run end bounds the worst case instead: a loop that is clean from BOOST_MAX on locks 80 cycles
(BOOST_MAX + LOCK_CYCLES) after the release at the latest.

The boost lasted 19 to 27 cycles in boost_clean, 20 to 57 cycles in the acquisitions of the other
cases, 40 to 64 with the replicas 10 % off, and exactly 64 where the loop never became clean
(boost_max, steady_error, no_lock and hole_stuck). The slowest lock, 419.0 ns, is ratio 14 with the
replicas 10 % fast, which sits above V5 of band 5 (logic-probe-direction.md).

## Cases and mutations

The testbench keeps its own count of clean comparisons from win as the logic samples it, and checks
in every case that the boost falls exactly on the edge that count calls for, never before BOOST_MIN
and never after BOOST_MAX. Lock must come at least LOCK_CYCLES edges after the boost fell. Four
cases were added: boost_clean (accurate presets at every ratio), boost_max (a 70 ps error from the
release), boost_min (BOOST_CLEAN = 4) and boost_broken_run (one 70 ps comparison right after 15 clean
ones). Each mutation below was applied to a scratch copy of the logic and run with
`python3 bench/logic.py` (model).

| Mutation | Failed checks | Cases that caught it |
|---|---|---|
| no BOOST_MIN limit | 5 | boost_min |
| no BOOST_MAX limit | 2042 | boost_max, steady_error, no_lock, hole_stuck, replicas_fast |
| BOOST_MAX one cycle late (65) | 15 | the same five |
| BOOST_MAX one cycle early (63) | 8 | the same five |
| clean run one short (15) | 160 | every case |
| clean run one long (17) | 158 | every case |
| clean run not restarted by win | 53 | 25 cases, retarget and boost_broken_run among them |
| end ignores the flag of its own edge | 2 | boost_broken_run |
| fixed 48 cycles, as before | 2956 | every case |
| lock count carried over from the boost | 161 | every case (lock 1 edge after the boost) |
| lock counted during the boost | 316 | every case |

The mutation that ignores the flag of the ending edge first passed every case, because no loop in
the bench happened to fail exactly the 16th comparison of a run. Case boost_broken_run was added
for it, and it fails there.

The fault patch tests/faults/logic_lol_on_win.patch was rebased and still fails case lol (1 check).
