# Control logic

`pll_ctrl` (rtl/pll_ctrl.sv) is one synthesisable SystemVerilog block. Its main part runs on the
reference clock and holds the sequencer, the band table, lock detection and the registers. A small
loss-of-reference detector runs on the watchdog clock, so it keeps working when the reference stops.
Every flip-flop has an asynchronous reset or set, released through a two-stage synchroniser in each
domain. lor_early alone takes the raw reset (see Loss of reference).

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference, clock of the main part |
| wdog_clk | in | 1 | watchdog oscillator (wdog), near 0.5 GHz |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_sel | in | 2 | register select: 0 CTRL, 1 STATUS, 2 CAL |
| reg_wr | in | 1 | write strobe, one reference cycle |
| reg_rd | in | 1 | read strobe, one reference cycle |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 9 | read data, valid on the reference edge after reg_rd |
| win | in | 1 | phase error above W at the last rising reference edge, retimed on the falling edge and held for a period, high while pfd_en is low |
| win2 | in | 1 | phase error above 2W, timed the same way |
| q | in | 5 | converter thermometer code, q[k] = 1 when replica k runs slower than N x 250 MHz |
| done | in | 1 | precharge finished (asynchronous, synchronised inside) |
| band | out | 3 | band code of the ring and the replicas |
| code | out | 5 | pump code: the table's code, or four times it (31 at most) while boost is high |
| boost | out | 1 | acquisition boost of the pump and filter, high from the start of acquisition until the loop is clean |
| p | out | 3 | divider code, N = 8 + p |
| sel | out | 4 | ladder tap: 0 to 7 = quarter taps t0 to t7, 8 = V1, 9 = V5, 10 to 15 = vdd/2 |
| bias_en | out | 1 | pump bias enable (cpbias en), high from the first reference edge after reset |
| pfd_en | out | 1 | PFD enable |
| ring_en | out | 1 | ring enable |
| fdc_en | out | 1 | converter enable, high for one conversion |
| fdc_fine | out | 1 | converter level set: low for V1 to V5, high for m12 to m45 and V5. It changes only while fdc_en is low |
| pre_go | out | 1 | precharge go |
| div_rst | out | 1 | divider reset, high while the ring is stopped |
| gate | out | 1 | output gate of obuf, high opens |
| rstb | out | 1 | obuf reset, low clears every gate closed |

The watchdog's own en is tied high at the top level, since the detector must run from power-up.
gate, pfd_en, fdc_en, pre_go and boost are each the AND of a reference-domain flip-flop and the
inverted loss-of-reference flag, so a stopped reference closes the gate, holds the loop and ends
the boost without waiting for a reference edge. code is decoded from boost and the table's code,
which a flip-flop holds. Every other output comes straight from a flip-flop.

## Registers

| Register | Bits | Access | Reset | Meaning |
|---|---|---|---|---|
| CTRL | [3:0] ratio, [4] preset_en, [5] relock_en | read/write | ratio 8, preset_en 1, relock_en 1 | a write starts a retarget |
| STATUS | [0] lock, [1] lol, [2] lor, [3] range_err, [4] timeout, [5] busy, [8:6] band | read | 0, busy 1 | lol, lor, range_err and timeout are sticky and clear on read |
| CAL | [7:0] cal_fail, [8] cal_done | read | 0 | cal_fail bit i belongs to ratio 8 + i |

A write to CTRL with a ratio below 8, or with a ratio whose band search failed, is refused. It sets
range_err and changes nothing else, so a locked loop stays locked where it was. When the refusal
comes while the loop is stopped (a write kept pending through calibration or an outage), the logic
goes on to acquire the ratio that CTRL still holds.

## Normal operation

After reset the gate is closed. The logic enables the pump bias, waits 16 reference cycles, and
then searches the band of every ratio from 8 to 15 with the converter while the main ring is
stopped. The search is binary over the eight bands, one conversion a step. A code with both ones
and zeros brackets the target and ends the search for that ratio. All ones means the band is too
slow and all zeros too fast. When the search runs out of bands without a bracket, a ratio beyond
band 7 or below band 0 gets its cal_fail bit, and a target that falls between two bands keeps the
slower one. With all eight ratios stored, cal_done is set and the ratio in CTRL is acquired. If
that ratio's own search failed, the logic sets range_err and waits with the ring stopped (busy low)
for a write it can serve.

A bracket with four ones puts the target between V4 and V5, at the top of the band. Below band 7
the logic then converts once more in the next band up, and stores that band if the target lies
above V2 there (two ones or more). If it reads one one, all zeros or all ones, the first band is
kept. We do this because the replicas can run a few percent fast of the main ring, and a target at
the top of a band can then need vctl above V5 on the main ring, where its gain is about half of the
gain in the next band. For example, with band 4 reading q = 01111 for ratio 11 and band 5 reading
00011, ratio 11 is stored in band 5. With band 5 reading 00001 instead, band 4 is kept. The extra
conversion costs 8 reference cycles. The search after a lock timeout follows the same rule, and a
retarget's own conversion and band steps do not, since they only step on all ones or all zeros.

A bracket with one one is the mirror case. The target lies between V1 and V2, and above band 0 the
logic converts once more in the next band down and stores that band if the target lies below V4
there (three ones or fewer). With the replicas a few percent slow, the main ring can otherwise need
vctl below V1, where the ring's gain falls to a quarter of its gain in the band below. At ff, ratio 8
with the replicas 5 % slow reads 00001 in band 2, so band 1 is converted too and stored if it
brackets below V4.

A probed band that brackets at its own far end (one one after a step up, four ones after a step
down) is no better placed than the first band, only at the other end, so the first band is kept.
We keep it because the opposite choice fails worse with this ring. With the replicas 10 % fast,
ratio 10 reads 00001 in band 4 and 01111 in band 3, and band 3 would need about 0.54 V on the main
ring, beyond its measured curve. Keeping band 4 puts it at 0.342 V. Only one extra conversion is made
in a search, and a probed band is not probed again.

A retarget runs these steps:

1. Close the gate and wait 2 reference cycles while the ring keeps running, so that every obuf
   gate has been applied before the ring stops.
2. Stop the ring and hold the PFD and the divider. Load band from the table, code from the pump
   table and p from the ratio.
3. With preset_en, convert for 7 cycles. With k ones (1 to 4) the target lies between V(k) and
   V(k+1), which is a bracket.
4. After a bracket, turn the converter off for two cycles, raising fdc_fine between them, and
   convert again for 7 cycles with replicas 1 to 4 on the midpoints m12 to m45. Replica k now sits
   in the middle of the bracket. If it runs slow the target is in the upper half, so the tap is the
   quarter tap t(2k - 1), and otherwise t(2k - 2). fdc_fine falls one cycle after the conversion.
   With preset_en clear, the tap is vdd/2 and neither conversion runs.
5. Precharge until done, at least 3 cycles and at most 64.
6. On one reference edge (the release), start the ring, release the divider, enable the PFD and
   raise boost. The first comparison is then at the next reference edge, close to the divider's
   first edge after N ring cycles. pfd_en, ring_en, div_rst and boost come from flip-flops on the same edge, so the
   PFD is never enabled after the divider is released.
7. Keep boost high until the loop is clean. It falls on the first reference edge that sees 16
   comparisons in a row without win (BOOST_CLEAN), but not before the 16th edge after the release
   (BOOST_MIN), and on the 64th edge (BOOST_MAX) at the latest.
8. Declare lock after 16 reference cycles in a row without win, counted from the edge after the
   boost ends, then open the gate.

While boost is high the pump runs at four times the table's code, saturated at 31, and a switched
second path in the filter halves R. That doubles the loop bandwidth at the same damping, so a
preset that leaves the ring 10 % off still settles in time. Lock is counted only after the boost,
so that it is declared on the loop at its own bandwidth. With the table of today, ratio 14 (code 8)
saturates at 31 and every other ratio runs at exactly four times its code, for example 28 for
code 7. The code is the table's in every other state, calibration included.

The boost ends on the loop's state rather than after a fixed time. At the switch the filter keeps
its charge while Icp R halves, so the phase error that goes with the same filter state roughly
doubles. A boost that ends in an overshoot therefore throws the error past W and restarts the lock
count. A fixed 48 cycles did that at ratio 14 in band 5 with R and C at 1.2 and the ring 10 % slow,
and it also put a floor of 48 cycles under every lock. After 16 clean comparisons the loop sits
within W, so the step back to normal mode is small. The first flag after the release always reads
as an error, so the earliest end is the 17th edge. The clean comparisons are counted in the lock
counter, which restarts at zero when the boost ends. For example, if win is low on edges 8 to 23
after the release, boost falls on edge 23, and lock can be declared on edge 39 at the earliest.

The quarter taps t0 to t7 lie at 0.2625 + 0.025 k V at 0.70 V, the centres of the eight 25 mV
steps between V1 and V5, so the tap is never more than 12.5 mV from the target's level. With the
ladder's 50 mV steps alone the midpoint could be 25 mV off.

A conversion at a retarget that does not bracket steps one band towards the target and converts
again, at most twice, with the converter off for one cycle in between. Only a bracket leads to the
fine conversion. When the stored band and its neighbour read all ones and all zeros, the target
lies in a hole between them, so we precharge to V5 (sel = 9) of the slower band. With no bracket
after the steps, or at band 0 or 7, the nearest end level is used (V1 is sel = 8). The band that
was used goes back into the table.

For example, a write of ratio 12 with the table's band 4 gives q = 00011 at band 4 in the first-cut
model. Two ones put the target between V2 and V3. In the fine conversion replica 2 runs at m23
(0.325 V). It reads slow (q[1] = 1), so the target lies above 0.325 V and sel = 3 (t3, 0.3375 V).

## States

| State | Converter | Ring and PFD | Leaves when |
|---|---|---|---|
| BIAS | off | off | 16 cycles after reset |
| SEARCH, SEARCH_EVAL | one coarse conversion a step, and one in the next band up after a bracket between V4 and V5, or down after one between V1 and V2, kept only if it brackets away from its far end | off | every ratio has a band, or one ratio after a timeout |
| START | off | off | CTRL's ratio can be served, or not (IDLE) |
| IDLE | off | off | a write it can serve |
| CLOSE | off | running | 2 cycles with the gate closed |
| STOP | off | stopped | at once, or a cycle later if fdc_fine was left high |
| CONVERT | on, coarse or fine | stopped | 7 cycles |
| EVAL | off | stopped | at once: a band step, FINE, or PRECHARGE |
| FINE | off, fdc_fine high | stopped | at once |
| PRECHARGE | off | stopped | done, within 3 to 64 cycles |
| ACQUIRE | off | running, boosted until 16 clean comparisons (16 to 64 cycles) | lock, or a timeout after 500 cycles |
| LOCKED, UNLOCKED | off | running | loss of lock, or lock again |
| HOLD | off | running | a write |
| FROZEN | off | held | RETURN_CYCLES after the reference is back |

A write or a loss of reference during the fine conversion, or between the two conversions, acts as
during the coarse one. A write goes to STOP, and the loss of reference to FROZEN with fdc_fine
held until the reference is back. STOP and FROZEN clear fdc_fine with the converter off.

## Lock, loss of lock and timeout

Lock counts only while the PFD runs. In lock, win2 for 4 cycles in a row is a loss of lock. It
sets lol and clears lock. With relock_en the logic closes the gate and retargets the same ratio,
and without it the gate stays open until 16 clean cycles declare lock again. An error between W and
2W (70 ps, say) therefore never sets lol, however long it lasts, but it never declares lock either.

relock_en resets to 1, because the gate must only be open on a locked clock. A block that would
rather keep an unlocked clock running than stop it clears relock_en in its first CTRL write, and
must then watch lol itself.

With no lock 2 us (500 cycles) after the PFD starts, the logic sets timeout, searches that ratio's
band again and retries once. A second timeout, or a failed search, ends busy with the gate closed
and the loop left running.

Every start of the ring boosts, so a relock with relock_en boosts again, and so does the retry
after a timeout. A loss of lock without relock_en keeps the ring running and does not boost.

## Writes while busy

During calibration, and while the loop is frozen, a CTRL write is kept pending and only the last one
is served, on the first cycle of the acquisition that follows. In every other state it is served at
once. During a retarget a valid write abandons the sequence and restarts from the ring stop with the
new ratio, and the gate stays closed, so the old ratio never opens it. During the gate close the new
ratio is simply taken over. In lock or after a give-up, a write starts a normal retarget. A write
served during the boost ends it on the same edge, and the new ratio's acquisition boosts afresh.

## Loss of reference

The reference domain toggles a flip-flop on every edge (the halved reference). The watchdog domain
synchronises it through two stages and sets lor after 8 watchdog cycles without a toggle, about
16 ns. lor forces gate, pfd_en, fdc_en, pre_go and boost low at once, which freezes vctl, aborts a
conversion or precharge, and puts the pump code back to the table's. band, p and the table's code
hold, because the reference domain has no clock. lor clears after the reference has toggled 8
times again. Because lor rises only after 8 watchdog cycles without a reference edge, boost never
falls on it close to a change of the flip-flop behind it.

In the reference domain, lor passes a two-stage synchroniser, and it also sets a flip-flop
(lor_early) asynchronously, which the next reference edge clears. The main part is frozen while
either shows the loss, so the first reference edge after an outage already finds it frozen. It sets
the sticky lor bit and clears lock, and no state body runs and no write is served until the
synchroniser releases. band, code, p, sel and ring_en therefore hold through the outage and the
return, after code has fallen back to the table's if the outage cut a boost. The logic then waits
RETURN_CYCLES (64) reference cycles in FROZEN, because the converter's integrator bias runs only on
the reference and sags through an outage. At ss after a 2 us outage it is still 143 mV low 14 edges
after the return and within 4 mV after 77, where the converter now starts (runs of the preset
bench's `relock_bias`, schematic, seed 1). Then the logic runs the full band search again if
cal_done is clear (an outage during calibration), and otherwise retargets the CTRL ratio from the
ring stop, which boosts again.

## Timing parameters

| Parameter | Value | Cycles of |
|---|---|---|
| BIAS_CYCLES | 16 | reference |
| GATE_CYCLES | 2 | reference |
| CONV_CYCLES | 7 | reference, for each of the two conversions |
| PRE_MIN_CYCLES, PRE_CYCLES | 3, 64 | reference |
| LOCK_CYCLES, LOL_CYCLES | 16, 4 | reference |
| BOOST_MIN, BOOST_CLEAN, BOOST_MAX | 16, 16, 64 | reference cycles, clean comparisons, reference cycles |
| TIMEOUT_CYCLES | 500 | reference |
| BAND_STEPS | 2 | conversions a retarget |
| LOR_IDLE, LOR_RETURN | 8, 8 | watchdog cycles, halved-reference toggles |
| RETURN_CYCLES | 64 | reference |
| CODE_TABLE | 6, 6, 6, 6, 6, 6, 8, 7 for ratios 8 to 15 | four bits a ratio, ratio 15 in the top nibble |

## Real-number models

The models in model/ are plain SystemVerilog with real variables, in ns with a 1 fs precision.
Each takes its numbers from module parameters, and a plusarg file (`+model_params=FILE`) with lines
of `key value` overrides them, so fitted values can be passed in without a rebuild. Lines starting
with `#` are comments. Any other line that does not read as a key and a number stops the
simulation, and a key given twice takes its last value, so a case can append its own values to a
fitted file.

| Model | Behaviour | Keys |
|---|---|---|
| pfd_model | tri-state PFD with a reset delay. win and win2 compare the time between the two edges with W and 2W when the later edge comes while ref is high, and read as an error otherwise. They change on the falling edge of ref, and read as an error while en is low | pfd.w_ns, pfd.w2_ns, pfd.reset_ns |
| cp_lf_model | Icp of the code into R, C1 and C2, solved exactly between events, clamped at the rails. With boost high R is lf.r_boost | cp.i_1 to cp.i_31 (else code x cp.iu), cp.leak, cp.mismatch, lf.r, lf.r_boost (else half of R), lf.c1, lf.c2, lf.rscale, lf.cscale, lf.vctl_init, lf.vz_init, vdd |
| ring_model | f(band, vctl) from a table of f and df/dvctl at the nodes of each band, joined by cubic Hermite segments and straight on past the ends, vctl held within vmin to vmax, four phases | ring.points, ring.v_i, ring.f_b_i, ring.d_b_i, ring.vmin, ring.vmax |
| div_model | divide by 8 + p, first feedback edge on ring edge N + first_extra after the reset is released, then a clock-to-output delay | div.delay_ns, div.first_extra |
| fdc_model | q[k] from replica k against N x fref, conv_ns after en. The replicas follow the ring's table times 1 + offset, at V1 to V5, or with fine at m12 to m45 and V5 | the ring's keys, fdc.offset, fdc.conv_ns, fref, vdd |
| pre_model | a current split C1 : C2 until vz is an overshoot past the tap, then done. Taps as for sel | pre.i_up, pre.i_down, pre.over_up, pre.over_down (else pre.i), vdd |
| obuf_model | each gate taken on the falling edge of its own phase | none |
| wdog_model | free-running clock | wdog.period_ns, wdog.phase_ns |

Without a table the ring and the replicas fall back to the first-cut line f0 x 1.156^band x
(1 + k (vctl - vmid)) with f0 = 1.704 GHz and k = 1 /V, on the keys ring.f0_b, ring.k and ring.vmid.
The converter levels are vdd x (0.25 + 0.05 k) / 0.70 and the taps scale with vdd the same way. The
pump leaks 10 nA off vctl unless cp.leak says otherwise, so a long outage leaves a drifted loop.

`python3 bench/model.py` fits the models at the corner in force and writes the fit to fit.params in
its run folder (`--write FILE` writes a copy). model/fit_tt.params is such a copy at tt, and its first
line names the run that made it. The fit takes:

| Keys | From |
|---|---|
| ring.* | the ring staircase runs of each band the band search visits, with the replicas 5 % fast and 5 % slow, and the interpolant's slope at each node. A band that is not run is the nearest run band scaled by the mean step between bands, and the file says so |
| cp.i_k, cp.iu | the pump sweep, mean of up and down at 0.35 V (scaled with vdd) |
| lf.* | R, C1 and C2 read from spice/lf.sp, with the corner's rscale and cscale |
| pre.* | precharge runs from 0.20 V to V5 and from 0.50 V to V1. The current moves the filter from the start to where the run settled in the time from go to done |
| pfd.reset_ns | a short pfd run with ref and fb aligned and the pump as load |
| pfd.w_ns, pfd.w2_ns | bench pfdcp's figures at the corner, fixed in bench/model.py, not fitted in the run |
| div.delay_ns, div.first_extra | a div run at N = 15 on a 3.75 GHz clock that starts as the reset is released |
| fdc.conv_ns | (CONV_CYCLES - 1) reference periods of pll_ctrl |

tb/lock_tb.sv closes the loop of the real pll_ctrl around the fitted models for the lock_time row.
After start-up it writes the ratios in an order that makes every ordered pair of two ratios from 8 to
15 one retarget with the preset on (56 in all), then abandons a retarget to 15 in its fine conversion
with a write of 9. Each lock time runs from the write to the rise of the lock flag, and the loop
must still be locked within 0.5 % of the target 200 ns later. bench/model.py runs the sweep twice,
with fdc.offset at +0.05 and -0.05, so the preset is never ideal, and prints the slowest retarget as
lock_ns. tb/step_tb.sv runs the same ring, divider, PFD and filter models with no logic from a given
vctl, vz and first edge error, for bench/rnloop.py's phase-step runs.

## Testbench

tb/pll_tb.sv closes the loop of the real pll_ctrl around the models. Each case is one Icarus run
selected by `+case=NAME`, and `python3 bench/logic.py` compiles the bench, runs every case and the
reset test, and prints `failures`, `listed_misses`, `unknown_outputs` and `lock_ns_worst`. The lock
time runs from the CTRL write to the lock flag, and every preset retarget is held to 600 ns. Case
boost_min runs on logic built with BOOST_CLEAN = 4 (`iverilog -DLOGIC_PARAMS=.BOOST_CLEAN(4)`), since
with the shipped values the clean run can never finish before BOOST_MIN.

| Case | What is checked |
|---|---|
| retarget | lock at every ratio 9 to 15, then 15 to 8, 8 to 15 and 15 to 11, each within 600 ns at the right frequency, with no sticky flag |
| preset_off | every ratio from vdd/2, within 2 us |
| out_of_range | ratio 5 is refused with range_err, the loop stays locked at 12, a STATUS read clears range_err |
| narrow | ring and replicas 30 % slow: only ratio 15 gets cal_fail, a write of 15 sets range_err and the loop stays at 12 |
| write_busy | locked at 12, write 15 and 100 ns later 8: 8 locks within 600 ns of its write and the gate never opens at 15 |
| write_calibration | two writes during calibration: the table is filled, then the last ratio is acquired |
| lor_calibration | a 2 us outage during calibration: the band search runs again in full before lock |
| lor_convert, lor_precharge, lor_midlock | an outage during a conversion, a precharge or acquisition: everything is held within 40 ns and the ratio relocks after the return |
| lor_locked | a 100 us outage after lock: the gate stays closed on return and the loop is retargeted |
| lor_aligned | watchdog edges on the reference edges for 20 us in lock: no false loss of reference |
| hole | a 6 % hole around ratio 13: at most 3 conversions, V5 of the slower band, and lock above V5 |
| hole_stuck | the same hole with the ring topped out at V5: timeout, one retry, then busy ends with the gate closed |
| drift | ring and replicas 25 % fast after calibration: one band step, lock within 600 ns, the table updated |
| no_lock | a ring that ignores vctl: timeout, a retry, then busy ends with the gate closed |
| lol | 70 ps for 4 cycles leaves lock and lol alone, a 700 ps step sets lol and the loop relocks |
| spread | R and C at 0.8: lock at 8 and 15 with no lol for 3 us |
| refused_calibration | ring and replicas 30 % slow, a write of 15 during calibration: it is refused with range_err, and ratio 8 from CTRL is acquired |
| refused_frozen | locked at 12, a 200 ns outage and a write of 5 while frozen: it is refused with range_err, and 12 is acquired again |
| lor_random | 24 retargets to random ratios, each cut by an outage of 60 to 400 ns at a random point (fixed seed): the last ratio locks |
| steady_error | the reference held 70 ps behind the feedback for the first 200 comparisons of an acquisition: no lock and no lol, then lock once the error goes |
| lol_relock | CTRL as reset: relock_en reads 1, and a 700 ps step sets lol, closes the gate, stops the ring once and relocks with one boost |
| lol_hold | relock_en clear: a 700 ps step sets lol, and the loop passes through the unlocked state and locks again with the ring running, the gate open and no boost |
| fine_tap | with the ring stopped, the target is placed at a known level of the stored band, in the lower and the upper half of four brackets (each bracket in its own order). The tap must be the quarter tap nearest the target, within 12.5 mV, and the loop must lock |
| lor_fine | an outage during the fine conversion: fdc_fine holds through it and is low when the retarget restarts, and the ratio relocks |
| write_fine | a write of 9 during the fine conversion of a retarget to 15: 9 locks within 600 ns of its write |
| top_interval | the highest ratio of band 4 (else 6 or 2) placed at 0.43 V in its band and at 0.32 V in the next band up, then a new calibration from reset: the next band is stored and the ratio locks in it |
| top_interval_far | the same ratio at 0.43 V, and at 0.27 V in the next band up (q = 00001): the first band is kept and the ratio locks in it |
| top_interval_kept | the same ratio at 0.43 V, with the next band's V1 1 % above the target: the first band is kept and the ratio locks in it |
| bottom_interval | the lowest ratio of band 4 (else 2 or 6) placed at 0.27 V in its band and at 0.38 V in the next band down, then a new calibration from reset: the lower band is stored and the ratio locks in it |
| bottom_interval_far | the same ratio at 0.27 V, and at 0.43 V in the next band down (q = 01111): the first band is kept and the ratio locks in it |
| bottom_interval_kept | the same ratio at 0.27 V, with the lower band's V5 1 % below the target: the first band is kept and the ratio locks in it |
| replicas_fast, replicas_slow | the replicas 10 % fast or slow of the main ring (fdc.offset 0.10 or -0.10): every stored band holds its ratio's target between V1 and V5 of the main ring, and every ratio locks within 600 ns of its write |
| boost | one boost in the first acquisition and in each retarget to 9 to 15 and back to 8, then every table entry from 1 to 15 forced for a reference cycle each in a boost at ratio 12: the code is four times the entry, 31 from 8 up |
| lor_boost | an outage 10 cycles into the boost at ratio 12: boost low and the table's code as the loop freezes, through the outage and on return, then one boost in the retarget and lock |
| write_boost | a write of 9 10 cycles into the boost at 15: boost low and the table's code on the edge that serves it, then one boost and lock within 600 ns of the write |
| boost_clean | every ratio placed at quarter tap t3 of its band with the ring stopped: the boost ends on its clean run, by the 40th edge, and the ratio locks within 600 ns |
| boost_max | the reference held 70 ps behind the feedback from the release: the boost lasts exactly 64 cycles, and the loop locks once the error goes |
| boost_min | with BOOST_CLEAN = 4, ratio 12 placed at t3: the boost lasts exactly 16 cycles |

Assertions run through every case: no output pulse below 100 ps on any phase, the gate opens only
in lock within 1 % of the CTRL ratio, every obuf gate is closed when the ring stops, the converter
and precharge are never on together, precharge never runs with the ring, and the PFD and the gate
are never on with the ring stopped. band, p, sel, ring_en and fdc_fine never change while either
clock domain flags a lost reference (lor_wdog or the reference domain's synchronised copy), and code
changes then only in the time step in which lor_wdog rises, to the table's code with boost low.
fdc_fine never changes while fdc_en is high or in the time step in which fdc_en changes, a fine
conversion only follows a bracket and never runs in the band search, and pfd_en is high by the time
div_rst falls.

The boost has its own assertions in every case. It rises only in the time step in which ring_en
and pfd_en rise, in ACQUIRE. The testbench keeps its own count of clean comparisons from win as the
logic samples it. The boost never falls before BOOST_MIN edges after it rose nor after BOOST_MAX, and
it falls exactly on the first edge from BOOST_MIN on that completes BOOST_CLEAN clean comparisons in
a row, or on edge BOOST_MAX. It may fall earlier only if a write sends the logic to STOP on that
edge, or when lor_wdog rises. While it is high the loop runs and code is
four times the table's code of p, saturated at 31. With the ring running and boost low, code is the
table's code of p, and with the ring stopped, an entry of the table (or 0 from reset). Lock never rises while
boost is high, only 16 or more reference edges after it fell, and only after a boost that followed
the last start of the ring.

tb/reset_test.sv asserts reset with unknown inputs and no clocks, then with both clocks. It then
releases reset with known inputs, a converter answer of four ones (so every search also converts in
the next band up) and no PFD error, so the logic calibrates, acquires ratio 8 and locks within 400
reference cycles, and then stops the reference for 200 ns. The acquisition must raise boost, so that
the boosted code is sampled too. CTRL, STATUS and CAL are read in turn on every cycle. Every output
is sampled on both clocks, and every flip-flop of the block by name on its own clock. lor_wdog,
band_table, q_sample, bracket and probe_dir are read by name because no port shows them before they
are written, and an unknown value there would pass unseen. The figure counts every bit that was ever
x or z.

A failed check that is known and cannot be fixed in the logic is a listed miss. bench/logic.py holds
the list (MISSES, by case and the start of the message), and signoff/pending names every entry under
logic_replicas_off. A listed miss is printed and counted in `listed_misses`, not in `failures`. An
entry that no longer fails exactly once counts as a failure, so the list cannot go stale. The list
is empty today.

| Figure | Value | Run |
|---|---|---|
| failures | 0 | bench logic at tt in a signoff run of commit 92d9628, the cells with junction geometry, on the fit made before them (model/fit_tt.params), model |
| listed_misses | 0 | same run |
| unknown_outputs | 0 | same run, Icarus reset test |
| lock_ns_worst | 351.0 ns | same run, model fitted at tt |

Among the cases that ran before these two changes, the slowest preset retarget went from 387.0 ns
(drift) to 315.0 ns (doc/notes/logic-boost-clean-end.md). That fit has no keys for the boost yet
(cp.i_16 to cp.i_31 and lf.r_boost), so those cases ran with the boosted pump at code x cp.iu and R
halved, the model's own fallbacks. The bench took 100.6 s of CPU.

The lock_time row comes from bench model's own sweep on the fit of the corner in force, not from
these cases. Its runs, with the replicas 5 % fast and 5 % slow (`python3 bench/model.py` with the
corner set by hand, model):

| Corner | lock_ns | Slowest retarget | Bench CPU |
|---|---|---|---|
| tt | 586.0 | 10 to 14, replicas 5 % fast | 618 s |
| ss | 514.0 | 8 to 14, replicas 5 % fast | 550 s |
| ff | 458.0 | 8 to 13, replicas 5 % fast | 743 s |

Before the search converted in the next band down after a bracket between V1 and V2, ff gave
846.0 ns (doc/notes/model-replica-offset-band-bottom.md), and before it converted in the next band up
after a bracket between V4 and V5, ss gave 730.0 ns (doc/notes/model-replica-offset-band.md). These
three runs predate the clean-run boost end and the rule that keeps the first band after a probe that
brackets at its far end, and have not been repeated with them.

## Flow

flow/config.mk and flow/constraint.sdc take pll_ctrl through the stock ORFS flow on asap7. Synthesis
uses the slow corner (CORNER = WC) and repair uses both, and the SDC is in ps. The reference is
timed at 4000 ps and the watchdog at 950 ps, as asynchronous groups. The watchdog's period is its
shortest at ff, where bench div measures 1013.4 ps (schematic, `signoff sim signoff/pll.toml div
--corner ff`), and row wdog_fast holds it at 950 ps or more, so no corner clocks the detector faster
than it is timed. The register port is launched
by reference flip-flops outside the block, so it gets 800 ps of input delay, and 300 ps at least.
win and win2 get the same delays from the falling edge of the reference, where the PFD retimes them,
so the rising edge that samples them has half a period. q, done and rst_n are not timed, because q
is static when it is sampled and the other two pass synchronisers. The set of lor_early comes from
the watchdog domain and the reset pin, so it is not timed either. `python3 bench/flow.py` runs the
flow on a copy in build/run/flow (or signoff's run folder), then times the routed netlist with its
parasitics in OpenSTA at each corner with a 5 % derate, including recovery and removal. It prints the
cell area without fill and, at each corner, the worst setup and hold path by start and end point. The
flow runs on one thread unless NUM_CORES says otherwise, because the run is held to CPU time, and one
and two threads give the same layout.

The figures below come from bench flow in the clean-clone CI of a823504, with the wait after an
outage in the logic. Slack is from the routed layout with extracted parasitics.

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_ps | 334.9 (slow corner, wdog_clk) |
| hold_slack_ps | 12.5 (fast corner, ref_clk) |
| cell_area_um2 | 201.00 (fill excluded) |
| cpu_s | 284.8 (one thread) |

The worst path of each corner, as the bench prints it:

| Corner | Check | Slack (ps) | From | To |
|---|---|---|---|---|
| slow | setup | 334.9 | return_count[1] | return_count[3] |
| slow | hold | 83.0 | pend_data[1] | ctrl_ratio[1] |
| fast | setup | 631.8 | return_count[1] | return_count[3] |
| fast | hold | 12.5 | pend_data[1] | ctrl_ratio[1] |

In the flow run of a93c0ea, on the logic before that wait (450.9 ps of setup and 14.4 ps of hold
slack, 206.53 um2 in 1,933 cells, a core of 424.4 um2 in a die of 613.8 um2), the worst setup path
of the reference domain ran from win2 to timer[0], with 703.9 ps at the slow corner, and the recovery
and removal checks of the resets left 697.6 ps (slow) and 14.6 ps (fast), from wdog_rst_sync[1] to
idle_count[1] and to return_count[3] (timing_slow.log and timing_fast.log of that run).

The routed block is drawn in doc/logic_layout.png with power nets and fill cells hidden. `python3
bench/plot_layout.py RUN IMAGE NOTE` makes it from 6_final.odb in the flow bench's run folder RUN
(spec/flow/tt under signoff's output folder) through OpenROAD's image export, keeps it under 200 kB with a 32-colour palette, and stores NOTE in the PNG's Description.
The committed image was made from the flow run of a93c0ea.

![pll_ctrl after routing](logic_layout.png)

Detailed routing takes about two thirds of the flow's CPU time, and its first two passes alone about
four minutes. We tried a sparser placement to cut that, with no gain that stood out from the spread
of CPU time on a shared machine (doc/notes/flow-cpu.md), so the floorplan is unchanged.

### Planted fault

tests/faults/flow_skip_repair.patch switches off the timing repair after clock tree synthesis and
after global routing (SKIP_CTS_REPAIR_TIMING and SKIP_INCREMENTAL_REPAIR). signoff plants it for row
flow_hold, which reruns the flow bench once. On a planted copy of a93c0ea the bench gave a hold slack
of -26.3 ps at the fast corner, from lor_sync[0] to lor_sync[1], and 2.1 ps at the slow corner, so
flow_hold fails, while routing and setup still pass (`signoff sim signoff/pll.toml flow` on the
patched copy, 591.3 s of CPU). The planted netlist holds no hold buffer, against 254 in the clean
run. Because the row needs the extracted parasitics of the finished layout,
the rerun goes through every stage of the flow.
