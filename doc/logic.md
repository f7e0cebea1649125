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
| code | out | 4 | pump code |
| p | out | 3 | divider code, N = 8 + p |
| sel | out | 4 | ladder tap: 0 to 4 = V1 to V5, 5 to 8 = m12 to m45, 9 = vdd/2 |
| bias_en | out | 1 | pump bias enable (cpbias en), high from the first reference edge after reset |
| pfd_en | out | 1 | PFD enable |
| ring_en | out | 1 | ring enable |
| fdc_en | out | 1 | converter enable, high for one conversion |
| pre_go | out | 1 | precharge go |
| div_rst | out | 1 | divider reset, high while the ring is stopped |
| gate | out | 1 | output gate of obuf, high opens |
| rstb | out | 1 | obuf reset, low clears every gate closed |

The watchdog's own en is tied high at the top level, since the detector must run from power-up.
gate, pfd_en, fdc_en and pre_go are each the AND of a reference-domain flip-flop and the inverted
loss-of-reference flag, so a stopped reference closes the gate and holds the loop without waiting
for a reference edge. Every other output comes straight from a flip-flop.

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

A retarget runs these steps:

1. Close the gate and wait 2 reference cycles while the ring keeps running, so that every obuf
   gate has been applied before the ring stops.
2. Stop the ring and hold the PFD and the divider. Load band from the table, code from the pump
   table and p from the ratio.
3. With preset_en, convert for 7 cycles and pick the tap from the code. With k ones (1 to 4), the
   target lies between V(k) and V(k+1) and the tap is their midpoint. With preset_en clear, the tap
   is vdd/2.
4. Precharge until done, at least 3 cycles and at most 64.
5. On one reference edge, start the ring, release the divider and enable the PFD. The first
   comparison is then at the next reference edge, close to the divider's first edge after N ring
   cycles.
6. Declare lock after 16 reference cycles in a row without win, then open the gate.

A conversion at a retarget that does not bracket steps one band towards the target and converts
again, at most twice. When the stored band and its neighbour read all ones and all zeros, the
target lies in a hole between them, so we precharge to V5 of the slower band. With no bracket after
the steps, or at band 0 or 7, the nearest end level is used. The band that was used goes back
into the table.

For example, a write of ratio 12 with the table's band 4 gives q = 00011 at band 4 in the model.
Two ones put the target between V2 and V3, so sel = 6 (m23) and the precharge goes to 0.325 V.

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

## Writes while busy

During calibration, and while the loop is frozen, a CTRL write is kept pending and only the last one
is served, on the first cycle of the acquisition that follows. In every other state it is served at
once. During a retarget a valid write abandons the sequence and restarts from the ring stop with the
new ratio, and the gate stays closed, so the old ratio never opens it. During the gate close the new
ratio is simply taken over. In lock or after a give-up, a write starts a normal retarget.

## Loss of reference

The reference domain toggles a flip-flop on every edge (the halved reference). The watchdog domain
synchronises it through two stages and sets lor after 8 watchdog cycles without a toggle, about
16 ns. lor forces gate, pfd_en, fdc_en and pre_go low at once, which freezes vctl and aborts a
conversion or precharge. band, code and p hold, because the reference domain has no clock. lor
clears after the reference has toggled 8 times again.

In the reference domain, lor passes a two-stage synchroniser, and it also sets a flip-flop
(lor_early) asynchronously, which the next reference edge clears. The main part is frozen while
either shows the loss, so the first reference edge after an outage already finds it frozen. It sets
the sticky lor bit and clears lock, and no state body runs and no write is served until the
synchroniser releases. band, code, p, sel and ring_en therefore hold through the outage and the
return. Then the logic runs the full band search again if cal_done is clear (an outage during
calibration), and otherwise retargets the CTRL ratio from the ring stop.

## Timing parameters

| Parameter | Value | Cycles of |
|---|---|---|
| BIAS_CYCLES | 16 | reference |
| GATE_CYCLES | 2 | reference |
| CONV_CYCLES | 7 | reference |
| PRE_MIN_CYCLES, PRE_CYCLES | 3, 64 | reference |
| LOCK_CYCLES, LOL_CYCLES | 16, 4 | reference |
| TIMEOUT_CYCLES | 500 | reference |
| BAND_STEPS | 2 | conversions a retarget |
| LOR_IDLE, LOR_RETURN | 8, 8 | watchdog cycles, halved-reference toggles |
| CODE_TABLE | 10, 7, 7, 7, 7, 8, 6, 7 for ratios 8 to 15 | four bits a ratio, ratio 15 in the top nibble |

## Real-number models

The models in model/ are plain SystemVerilog with real variables, in ns with a 1 fs precision.
Each takes its numbers from module parameters, and a plusarg file (`+model_params=FILE`) with lines
of `key value` overrides them, so fitted values can be passed in without a rebuild. A line that
does not read as a key and a number stops the simulation.

| Model | Behaviour | Keys |
|---|---|---|
| pfd_model | tri-state PFD with a 40 ps reset delay. win and win2 compare the time between the two edges with W and 2W when the later edge comes while ref is high, and read as an error otherwise. They change on the falling edge of ref, and read as an error while en is low | pfd.w_ns, pfd.reset_ns |
| cp_lf_model | Icp = code x Iu into R, C1 and C2, solved exactly between events, clamped at the rails | cp.iu, cp.leak, cp.mismatch, lf.r, lf.c1, lf.c2, lf.rscale, lf.cscale, vdd |
| ring_model | f = f0[band] (1 + k (vctl - vmid)), vctl held within vmin to vmax, four phases | ring.f0_0 to ring.f0_7, ring.k, ring.vmid, ring.vmin, ring.vmax |
| div_model | divide by 8 + p, first feedback edge after N ring cycles | none |
| fdc_model | q[k] from the replica's frequency at level k against N x fref, 24 ns after en | fdc.f0_0 to fdc.f0_7, fdc.k, fdc.vmid, fdc.conv_ns, fref, vdd |
| pre_model | 94 uA split C1 : C2 until vz crosses the tap, about 45 ns for 0.2 V | pre.i, vdd |
| obuf_model | each gate taken on the falling edge of its own phase | none |
| wdog_model | free-running clock | wdog.period_ns, wdog.phase_ns |

The first-cut ring has f0 = 1.704 GHz x 1.156^band and k = 1 /V, so the bands cover 1.45 to
5.4 GHz over vctl 0.20 to 0.50 V and neighbours overlap by about 17 %. The converter levels are
vdd x (0.25 + 0.05 k) / 0.70. These numbers stand until the block benches give fitted ones. The pump
leaks 10 nA off vctl, so a long outage leaves a drifted loop (5.8 % in 100 us at ratio 10, in the
lor_locked case of the run below).

## Testbench

tb/pll_tb.sv closes the loop of the real pll_ctrl around the models. Each case is one Icarus run
selected by `+case=NAME`, and `python3 bench/logic.py` compiles the bench, runs every case and the
reset test, and prints `failures`, `unknown_outputs` and `lock_ns_worst`. The lock time runs from
the CTRL write to the lock flag, and every preset retarget is held to 600 ns.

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
| lol_relock | CTRL as reset: relock_en reads 1, and a 700 ps step sets lol, closes the gate, stops the ring once and relocks |
| lol_hold | relock_en clear: a 700 ps step sets lol, and the loop passes through the unlocked state and locks again with the ring running and the gate open |

Assertions run through every case: no output pulse below 100 ps on any phase, the gate opens only
in lock within 1 % of the CTRL ratio, every obuf gate is closed when the ring stops, the converter
and precharge are never on together, precharge never runs with the ring, and the PFD and the gate
are never on with the ring stopped. band, code, p, sel and ring_en never change while either clock
domain flags a lost reference (lor_wdog or the reference domain's synchronised copy).

tb/reset_test.sv asserts reset with unknown inputs and no clocks, then with both clocks. It then
releases reset with known inputs, a converter answer that brackets every ratio and no PFD error, so
the logic calibrates, acquires ratio 8 and locks within 400 reference cycles, and then stops the
reference for 200 ns. CTRL, STATUS and CAL are read in turn on every cycle. Every output is sampled
on both clocks, and every flip-flop of the block by name on its own clock. lor_wdog, band_table and
q_sample are read by name because no port shows them before they are written, and an unknown value
there would pass unseen. The figure counts every bit that was ever x or z.

| Figure | Value | Run |
|---|---|---|
| failures | 0 of 6,306 checks | `signoff sim signoff/pll.toml logic`, model |
| unknown_outputs | 0 | same run, Icarus reset test |
| lock_ns_worst | 555.0 ns (ratio 14 after 13) | same run, model with first-cut numbers |

## Flow

flow/config.mk and flow/constraint.sdc take pll_ctrl through the stock ORFS flow on asap7. Synthesis
uses the slow corner (CORNER = WC) and repair uses both, and the SDC is in ps. The reference is
timed at 4000 ps and the watchdog at 2000 ps, as asynchronous groups. The register port is launched
by reference flip-flops outside the block, so it gets 800 ps of input delay, and 300 ps at least.
win and win2 get the same delays from the falling edge of the reference, where the PFD retimes them,
so the rising edge that samples them has half a period. q, done and rst_n are not timed, because q
is static when it is sampled and the other two pass synchronisers. The set of lor_early comes from
the watchdog domain and the reset pin, so it is not timed either. `python3 bench/flow.py` runs the
flow on a copy in build/run/flow (or signoff's run folder), then times the routed netlist with its
parasitics in OpenSTA at each corner with a 5 % derate, including recovery and removal.

| Figure | Value | Run |
|---|---|---|
| violations | 0 | `signoff sim signoff/pll.toml flow`, routed layout |
| setup_slack_ps | 692.4 (slow corner, from win to the timer) | same run, extracted parasitics |
| hold_slack_ps | 7.9 (fast corner, a removal check of the reference domain's reset) | same run |

The flow takes about 10 minutes on two cores.
