Design review
=============

The plan was reviewed before design work began, and again later from the plan alone. Each finding
below is a case that breaks the plan as first written. The last column names the bench, test or run
that covers it in this tree, or the part not yet built that will. Rows marked *open* are listed in
``signoff/pending`` until their cover runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lock window compared the up or dn pulse, which always contains the PFD reset delay
       (40 ps at tt, up to 90 ps at ss), with W = 50 ps, so ``win`` fired every cycle at ss and
       lock was never declared.
     - serious
     - ``win`` times the gap between the up and dn rising edges against W, and W is built from the
       same gates as the reset delay.
     - bench pfdcp prints ``w_ps`` at each seed; the logic bench declares lock after a clean
       retarget.
   * - 2
     - With V1 to V5 at 0.25 to 0.45 V and a ring that just covers 2.0 to 3.9 GHz, ratio 15 at ss
       reads all ones and ratio 8 at ff all zeros, so both fail calibration.
     - serious
     - Every target sits at least 5 % inside some band's [f(V1), f(V5)] at every corner, so the
       ring covers about 1.45 to 5.4 GHz at tt.
     - the project's row window_margin of bench ring, at least 5 % at every corner (12.58, 9.49 and
       13.58 % at tt, ss and ff on the scaled ring, row 77); bench preset covers ratios 8 and 15.
   * - 3
     - A binary capacitor bank makes the fastest band step the largest, and the two fastest bands
       overlap by only 5.5 % at ss.
     - serious
     - Bands in near-geometric steps, each about 1.35x wide, and since row 77 a bank of gate
       capacitance whose steps stay 1.08 to 1.19 at every corner.
     - row band_overlap at every corner.
   * - 4
     - With a fixed 8-cycle window and a target capacitor set by the ratio, the converter swing
       falls to 0.12 V at N = 15, where offsets reach 6 % of frequency, and one target hold fed all
       five comparators.
     - serious
     - Each replica window counts N of its own cycles, each comparator has its own target
       integrator on an equal capacitor, the mirrors are biased from a switched capacitor, the
       followers are double sampled and the comparators auto-zeroed.
     - bench preset at ratios 8 to 15 with seeds; its conversion prints the swing and the decision
       error.
   * - 5
     - Precharge reset switches sized to empty 24 pF in 5 ns leak 50 to 500 nA onto vz at 125 C,
       worth up to 86 ps of static phase error.
     - serious
     - No reset to ground. Ratioed sources drive vz and vctl from where they are, stop on vz, and
       sit behind T-switches when off.
     - bench pre prints the off-state leakage (1.6 nA at ss), judged by the project's row
       pre_leak; bench pfdcp holds pre switched off and prints its leakage; row static_phase at ss.
   * - 6
     - Loss of reference judged on the feedback clock misses a reference lost while the ring is
       off, can flag falsely in lock, and leaves lock high after a long outage.
     - serious
     - The detector runs on the always-on wdog oscillator. ``lor`` clears lock, aborts a
       conversion or precharge, holds the PFD and closes the gate, and a full retarget follows the
       reference's return.
     - logic bench cases with the reference stopped in calibration, conversion, precharge, mid-lock
       and after lock.
   * - 7
     - A conversion with no bracket had no tap, lock might never come, and loss of lock only set a
       flag.
     - serious
     - Step one band and convert again, a 2 us lock timeout that searches again and retries once,
       and relock on loss of lock with ``relock_en``.
     - logic bench cases with a drifted ring model and a ring model that can't lock.
   * - 8
     - Without hysteresis, the error at N = 8 with R and C at 0.8 overshoots to 68 ps after 8 quiet
       cycles, so a clean retarget opens the gate and then sets ``lol``.
     - serious
     - Lock after 16 cycles within W, loss of lock only beyond 2W for 4 cycles.
     - logic bench retarget at every ratio with ``lol`` checked clear.
   * - 9
     - A pump code equal to N with Kvco proportional to frequency gives 46.5 degrees of phase
       margin at N = 8 with R and C at 0.8.
     - serious
     - C1/C2 = 16, and the pump law is chosen from the measured Kvco by phase margin at R C = 0.64
       and 1.44 and by bandwidth.
     - rows bw_low, bw_high and phase_margin over ratios and the four spreads.
   * - 10
     - At 12 ms a device and simulated ns, a 450-device loop needed 20 to 47 minutes a corner and
       the preset bench about 5 CPU hours.
     - serious
     - The loop deck holds only the blocks on the loop's nets and starts from the preset state, and
       the preset bench is composed from transistor parts with one end-to-end run.
     - each bench prints ``cpu_s``; ``.ci/run`` prints its wall time. The detector and output
       buffers exceed the device budget, so the loop bench runs in the two-run form (open).
   * - 11
     - The lock-time sum took 12 ns for a conversion (it is 24 ns), too little for precharge at ss,
       and too little for settling from a 10 % preset error.
     - minor
     - Budget corrected to 525 ns.
     - row lock_time.
   * - 12
     - A ratio write during calibration would load an unfilled table entry.
     - minor
     - Writes are held while busy.
     - logic bench case.
   * - 13
     - The gate synchronisers had no reset, and a ring stopped with the gate open leaves a runt.
     - minor
     - ``rstb`` clears every gate closed, and the gate is confirmed closed before the ring stops.
     - bench obuf with reset, row gate_pulse.
   * - 14
     - Comparator outputs changed on the edge at which the logic samples them.
     - minor
     - ``q`` is latched until the next conversion.
     - fdc conversion run in bench preset.
   * - 15
     - The out-of-range case never ran the band search, since ratios 0 to 7 are refused first.
     - minor
     - The logic bench also runs a narrowed ring model that can't reach ratio 15.
     - logic bench case with ``cal_fail`` and ``range_err``.
   * - 16
     - The converter lacked its level and bias ports, and the diagram drew ck0 into the precharge
       stage.
     - minor
     - Ports and diagram corrected.
     - the netlists in ``spice/``.
   * - 17
     - Locked at ratio 12, a write of 15 and then of 8 while busy opens the gate at 3.75 GHz and
       locks ratio 8 about 950 ns after its write.
     - serious
     - A valid write during a retarget abandons that sequence, keeps the gate closed and restarts
       from the ring stop with the new ratio.
     - logic bench case.
   * - 18
     - A reference lost during calibration leaves ratios 10 to 15 with their reset band code and no
       ``cal_fail``, so a later retarget misses the lock budget or never locks.
     - serious
     - A calibration-done flag, cleared by reset. When the reference returns with it clear, the
       full band search runs again before a ratio is acquired.
     - logic bench case.
   * - 19
     - A target in the gap between two bands reads all ones in one band and all zeros in the next,
       and the retarget steps up and down without end with busy set.
     - serious
     - Preset to the nearest end level of the slower band, limit the band steps, then set timeout
       and end busy. The ring bench checks the V1 to V5 windows of neighbouring bands.
     - logic bench case; ``window_margin_pct`` of bench ring.
   * - 20
     - No block generated the pump's unit current, so every loop figure rested on an ideal Iu.
     - serious
     - Cell ``cpbias``: a reference voltage across a resistor of the filter's kind, with enable
       and start-up, in ``pll`` and the pump benches.
     - bench pfdcp and the loop deck.
   * - 21
     - Loss of lock needs a 2W flag that the detector did not provide, so a 70 ps error for 4 cycles
       could set ``lol``.
     - serious
     - A second detector output ``win2`` above 2W. Both flags are held for the logic's next
       reference edge.
     - bench pfdcp prints ``w2_ps``; logic bench case.
   * - 22
     - The lock run accepted any rise of vctl, so feedback 40 ps early with vctl rising passed as a
       correction of the right sign.
     - serious
     - The correction must have the sign that the first edge error asks for (late feedback raises
       vctl), and the first edge error must be within 30 ps, well inside W, for the run to count
       as started in lock. The lock run starts at a fit point taken at its own vctl.
     - ``tests/test_loop.py`` (both signs, early and late, counts of 14 and 16, a missing edge);
       bench loop.
   * - 23
     - The loop deck held about 1000 devices (pfd 284, obuf 282, pre 146), so the settling run
       cost about 50 s of CPU a reference cycle and was cut to 30 cycles, far short of the 80 that
       the loop needs from the preset.
     - serious
     - pfd, obuf and pre redesigned to 120, 114 and 63 devices. The settling run's oscillator and
       divider are one fitted block that emits ``fb`` only.
     - bench loop prints ``settle_ns`` and ``cpu_s``; benches pfdcp, obuf and pre.
   * - 24
     - Each output phase had its own two-flop synchroniser, so a gate edge near one phase's
       sampling edge could open that phase a ring cycle after the phases that follow it.
     - serious
     - One clearable synchroniser on ck0 and a latch chain through the four phases.
     - bench obuf, ``gate_pulse`` at every corner.
   * - 25
     - The lock run's first feedback edge came 12.5 ps later than planned, because the fit timed it
       from the middle of the enable edge and the lock deck from its start, so the run began 35 ps
       off and no longer counted as started in lock.
     - minor
     - Both time the first feedback edge from the start of the enable edge.
     - bench loop prints the lock run's edge errors.
   * - 26
     - The settling run's feedback came from a smooth behavioural source with no breakpoints, and
       the watchdog clock and the flags drove no load, so any maximum step over 5 ps stopped the
       run at the first feedback edge or in the watchdog ring, and 800 of its 900 points a
       reference cycle were that 5 ps step.
     - minor
     - The oscillator and divider are an event-driven oscillator on the fitted curve with a ramp
       output, so the run lands on each feedback edge, and the nets to the logic carry a logic
       input. The run's step is 20 ps and its edges agree with a 1 ps run within 0.3 ps.
     - bench loop prints ``settle_ns`` and ``cpu_s``; ``tests/test_loop.py`` (table, first phase).
   * - 27
     - A CTRL write refused while calibration ran or while the loop was frozen left the state in
       IDLE with the ring off and busy low, for good (rings 30 % slow and ratio 15 written during
       calibration; locked at 12, a 200 ns outage and ratio 5 written while frozen).
     - serious
     - The end of calibration and of an outage go through one state that serves the pending write
       and otherwise acquires the ratio that CTRL holds.
     - logic bench cases ``refused_calibration`` and ``refused_frozen``.
   * - 28
     - For two reference edges after the reference returned, the state bodies still ran, so band,
       pump code, band table and cal_fail could change from an aborted conversion while loss of
       reference was flagged.
     - serious
     - A flip-flop set at once by the watchdog's flag and cleared by the next reference edge
       freezes the main part until the synchroniser shows the loss.
     - logic bench case ``lor_random`` asserts that band, pump code, tap and ring enable hold while
       the flag is set.
   * - 29
     - Lock declared on win2 instead of win, and relock_en ignored, both passed every case of the
       logic bench.
     - minor
     - New cases: a steady 70 ps error through acquisition that must not lock, and a loss of lock
       with relock_en 1 and 0.
     - logic bench cases ``steady_error``, ``lol_relock`` and ``lol_hold``.
   * - 30
     - The reset test read outputs only, so a missing reset on lor_wdog, band_table, cal_fail or
       q_sample passed.
     - minor
     - The test runs through calibration, lock and an outage, reads every register through the
       port and every flip-flop on its own clock.
     - logic bench ``logic_reset``; ``tests/test_logic.py`` fails on a register left out of the
       test's list.
   * - 31
     - The pfd circuit retimes win and win2 on the falling reference edge, while the constraints
       timed them from the rising edge and the real-number pfd flagged a cycle early.
     - minor
     - The constraints time win and win2 from the falling edge, and the model flags at the rising
       edge and retimes on the falling one, as the circuit does.
     - bench flow (``flow_setup``); logic bench.
   * - 32
     - relock_en reset to 0, so a loss of lock left the output gate open on an unlocked clock.
     - serious
     - relock_en resets to 1; a block that wants the clock kept running clears it and watches lol.
     - logic bench cases ``lol_relock`` and ``lol_hold``; doc/logic.md.
   * - 33
     - The ring bench put capacitors on the ring in place of a missing divider or output buffer, and
       the detector-and-pump bench a capacitor in place of a missing ring and a resistor string in
       place of a missing ladder, so a bench could pass with a cell not built.
     - minor
     - Both benches fail when a cell they load is missing.
     - ``tests/test_ring.py`` and ``tests/test_pfdcp.py`` (a netlist without obuf, without pre).
   * - 34
     - The ladder's 50 mV levels are 8 to 11 % of frequency apart, so the midpoint choice alone
       erred by up to 5.6 %, and the settling run at tt started 5.05 % fast and needed about 100
       reference cycles.
     - serious
     - A second, fine conversion with replicas 1 to 4 on the midpoints m12 to m45, and a precharge
       to the quarter taps t0 to t7, the centres of the 25 mV intervals that both answers leave.
     - bench preset (``err_pct`` over the composed coarse and fine decisions); logic bench case
       ``fine_tap`` (every quarter tap, both halves); the back-to-back conversion in
       doc/notes/fdc-fine-levels.md; bench loop (``preset_err_pct``, ``settle_ns``).
   * - 35
     - With quantization halved, the preset error is set by replica mismatch: at tt on seed 1 the
       replica at v3 runs 3.6 % fast in band 4, and with the decision allowance a ratio-11 preset
       can land 6.5 % slow.
     - serious
     - The ring cells and their bias, which the replica rings copy, have six times their fins
       (row 76), so their offsets fall with the area; the preset error at ff went from 8.49 to
       6.34 % (bench preset, doc/notes/ring-noise-scaling.md).
     - bench preset on CI's seeds and ``make sweep-preset`` (doc/preset_sweep.md); row
       preset_error.
   * - 36
     - The divider's first feedback edge came after 8 ring cycles at every ratio, 1.7 ns early at
       N = 15, and the benches hid it by placing the ring's start.
     - serious
     - The clear sets every mod node high and every out low, the one chain state that is right at
       every ratio, and a latch holds fb low until the first counted edge. The first edge follows
       the Nth rising edge of the ring after the release.
     - bench div (``rst_delay_errors``, ``first_edge_err_ps``, the project's row div_release at
       every corner); the model bench's divider fit; the
       loop bench's settling run, which starts from the release.
   * - 37
     - A detector released after the first feedback edge took the next reference edge as leading
       by 2.8 ns and the loop slipped a cycle.
     - serious
     - pfd_en, ring_en and div_rst change on the same reference edge, from flip-flops.
     - logic bench assertion that pfd_en is high when div_rst falls; the settling run releases all
       three on one edge.
   * - 38
     - The precharge was run once, without mismatch, from vdd/2, and reused for every seed, so
       preset_error's mismatch left out the precharge stage.
     - serious
     - Every seed draws pre's devices under the one rule of bench/mismatch.py and precharges to v1
       and v5 from both ends of the control range. The other taps take the error of their
       direction, interpolated over the tap level, and the bench says what it composed.
     - bench preset (its ``* seed N precharge`` lines and ``* composed`` line);
       ``tests/test_preset.py``.
   * - 39
     - The model rows came from a Python cycle model with the plan's parameters, not from the
       real-number blocks around the real logic.
     - serious
     - Bench model fits ring, pump, filter, precharge, detector and divider at the corner and runs
       every ordered pair of ratios and an abandoned retarget through the logic, with the replicas
       5 % fast and 5 % slow. The Python model stays as the design calculator and says so.
     - bench model (``lock_ns`` and its worst pair); ``tests/test_model.py``; the logic bench runs
       on the committed fit model/fit_tt.params.
   * - 40
     - model_agreement compared the Python model with a settling run whose ring was the model's
       own straight line, and gave 56 % at tt and 70 % at ss on a clean clone.
     - serious
     - The real-number loop, started from the settling run's own release, vctl and vz, is run on
       the loop bench's fit and compared edge by edge, as a share of the run's largest edge
       error.
     - bench loop (``step_err_pct``); ``tests/test_agreement.py`` and ``tests/test_rnloop.py``.
   * - 41
     - With the replicas 5 % fast, ratio 14 at ss calibrates into the top of band 6, the main ring
       there is 5 % slow and the loop runs above v5 at half the gain its pump code was chosen for,
       so the retarget takes 730 ns.
     - serious
     - Calibration converts once more in the next faster band when a bracket falls in a band's top
       interval, and in the next slower band when it falls in the bottom interval, and keeps that
       band if it brackets the target too. The mirror case cost 846 ns at ff (11 to 8, replicas 5 %
       slow, the ring pulled below v1). The code table was then chosen over tt, ss and ff.
     - bench model (``lock_ns``, ``bw_max_mhz`` at every corner); logic bench cases
       ``top_interval``, ``top_interval_kept``, ``bottom_interval`` and ``bottom_interval_kept``;
       the preset bench's band search follows the same rule (``tests/test_preset.py``).
   * - 42
     - At ff no operating point was found for the model bench's loaded ring or the preset bench's
       bias run at a 1 TOhm shunt, because stack nodes between two off devices in ftime, obuf and
       the divider, and the pfd's retiming latches and fcmp's output latch, had no defined level.
     - serious
     - Each stack node that is held while its block is off or in reset has a small tie on in reset,
       the band plates of the ring cells have a 1 MOhm keeper, the pfd's retiming latches clear while the detector is held,
       and fcmp's output clears when a conversion starts. The replica sweep runs at 2.5 ps at ff, where the ring
       cells' load devices stall trap at 3 ps, and the model bench's ring sweep at 4 ps.
     - bench model, preset and loop at ff; ``bench/oppoint.py`` and doc/operating_points.md, where
       every node that moves by more than 1 mV between two shunts is one that no gate reads, or
       pre's comparator output on its threshold in the leakage deck. The preset bench's conversion
       deck at ff still finds no operating point (``preset_error``).
   * - 43
     - The detector-and-pump bench drew mismatch in netlist order, so four devices added to pfd
       shifted every later draw, the pump's too, and moved the seeded static phase error at ss
       from 12.3 to 20.4 ps with the circuit itself unchanged.
     - minor
     - Every bench draws each device's offset from the seed and the device's path, under the one
       rule of bench/mismatch.py.
     - ``tests/test_mismatch.py`` (a device added to a cell leaves the other draws as they were).
   * - 44
     - With the first cut of the acquisition boost, an outage during the boost left the pump at
       four times its code and R halved through the whole outage, and the boost and code then
       fell on the first reference edge after the return, while loss of reference was still
       flagged.
     - minor
     - boost is gated by the watchdog's flag like gate and pfd_en, and code is decoded from it, so
       the boost ends and the table's code returns as the loop freezes.
     - logic bench case ``lor_boost`` and the boost assertions held in every case
       (doc/notes/logic-boost-freeze.md).
   * - 45
     - A settling run that slips a cycle, as from a ring 9 % slow at ss, stopped the model agreement
       ("an edge is missing or extra"), so the row had no figure where a slip is part of acquisition.
     - serious
     - Run and model edges are paired through slips (each reference edge takes the next feedback
       edge in turn), and the slips in each are printed.
     - bench loop (``settle_slips``, ``settle_model_slips``); ``tests/test_rnloop.py`` and
       ``tests/test_loop.py`` (slips either way, there and back, a missing edge).
   * - 46
     - The lock run judged only the sign of the first vctl move after a late start, so a pump at a
       quarter of its current or with a dead down half passed, and the model agreement never met
       the real ring, whose fitted curve the settling run's oscillator shares.
     - serious
     - Ten edges with the reference 40 ps later from edge 5, so the error has both signs, and the
       filter's charge after the late and the early edges within a factor of two of the pump's
       current times the error (doc/notes/loop-lock-run-charge.md). The real-number loop is also
       compared with this run; a fit 20 % off in gain moves that figure by only about 4 % of the step.
     - bench loop (``lock_run_*``, ``lock_run_step_err_pct``); ``tests/test_loop.py``,
       ``tests/test_rnloop.py``.
   * - 47
     - The lock point was read through the ring's start-up, 0.03 % above the ring of the lock run,
       which gave 17 % of the step at tt in the lock run's agreement.
     - minor
     - The lock point is read from 5 ns after the ring's start (doc/notes/loop-lock-point-drift.md).
     - bench loop (``lock_run_start_err_pct``, ``lock_run_step_err_pct``).
   * - 48
     - With the boost, the pump at code 28 puts 5 to 14 % less charge on the filter than its DC
       current and loses about 0.3 fC a cycle, so the boosted settling run departs from the
       real-number loop by 21.4 % of the step at tt (doc/notes/loop-boost-agreement.md). The
       settling run's oscillator, a ``d_osc`` at f / N, also ran up to 0.4 % slow of the fitted
       curve under the pump's ripple.
     - serious
     - The boost bank on its own switches puts 0.96 to 1.00 times its DC current on the filter at
       code 28. The settling run's oscillator runs at the ring's rate with a divider after it, and
       every key of the real-number loop is measured at the corner
       (doc/notes/loop-settle-oscillator-rate.md, doc/notes/loop-step-run-keys.md).
     - bench loop (``settle_step_err_pct`` 2.43, 3.55 and 2.37 % at tt, ss and ff), row
       model_agreement met at every corner (``step_err_pct`` 7.38, 3.69 and 2.37 %).
   * - 49
     - The boost lasted a fixed 48 cycles wherever the loop then was. At ratio 14 in band 5 with R
       and C at 1.2 and the ring 10 % slow it ended in the overshoot, the error in normal mode
       grew past W and restarted the lock count (364 ns of settling in the cycle model), and every
       lock had a floor of 48 boosted cycles.
     - serious
     - The boost ends on the first edge that sees 16 clean comparisons in a row, from 16 cycles
       after the release, and at 64 cycles at the latest.
     - logic bench boost assertions in every case and cases ``boost_clean``, ``boost_max``,
       ``boost_min`` and ``boost_broken_run`` (doc/notes/logic-boost-clean-end.md). Bench loop ends
       the settling run's boost by the same rule on the transistor detector's win
       (``settle_boost_cycles``, doc/notes/loop-boost-rule.md); bench model (``lock_ns``, row 55).
   * - 50
     - With the replicas 10 % fast, ratio 10 reads 00001 in band 4 and 01111 in band 3, and the
       probe stored band 3, where the main ring needs about 0.54 V, beyond its measured curve.
     - serious
     - A probed band is kept only where its own bracket lies away from its far end (below V4 after
       a step down, above V2 after a step up). With the replicas 10 % off, four ratios still end
       outside V1..V5 by at most 16 mV, since the converter cannot tell the offset's sign.
     - logic bench cases ``top_interval_far``, ``bottom_interval_far``, ``replicas_fast`` and
       ``replicas_slow``, with the four listed misses (*open*, ``logic_replicas_off``,
       doc/notes/logic-probe-direction.md). bench/model.py's mirror follows the rule
       (``tests/test_model.py``) and bench model runs with it at every corner.
   * - 51
     - A ring started from its stopped state reads up to 1 % fast at ss for the first nanoseconds
       (band 7), because the floating band plates start at vdd and settle through the off switch's
       drain diode over about 10 ns. A bench that reads the ring early reads a rate that the
       settled loop never sees.
     - minor
     - None in the cell: a keeper to the capacitor's own output slowed band 7 at ss by about 1 %,
       which would move every bench that holds the ring. The ring bench starts from zero, where
       the plates start below their level and read at most 0.4 % slow, and the figures are judged
       on that lower reading.
     - doc/notes/ring-plate-settling.md; bench ring (``fmax_ghz`` at ss reads 0.26 % under the
       settled 4.6627 GHz).
   * - 52
     - The acquisition boost ran its 16-unit bank through the pump's shared switches, sized for 15
       units. At code 31 (94 uA) their drop left the PMOS bank 83 mV at vctl = 0.5 V, and the boost
       codes fell 15 to 21 % below code x Iu at tt, with up and down 7 to 13 % apart.
     - serious
     - The boost bank steers through its own switches, at the shared switches' density at code 8,
       gated by code4 so that the detector's lines see only two pass-gate drains in normal mode
       (doc/notes/cp-boost-bank.md).
     - bench pfdcp prints ``boost_ratio_pct`` and ``boost_iu_pct`` at each corner; the headroom at
       ss is row 74.
   * - 53
     - A code step between the boost code and the normal code switched up to 96 fins of bank gate
       between the rails and the bias lines. vbn fell by up to 190 mV, and the sinking current took
       6 to 10 ns at tt to come within 1 %, past the next reference edge.
     - serious
     - The boost bank stays biased and runs into park diodes in normal mode, vbp's diode is four
       units, the replica amplifier runs at four times its current from its own bias, and the
       replica loop settles in about 1 ns (doc/notes/cp-code-step.md).
     - bench pfdcp prints ``step_ns`` (at most 1.19 ns at ss).
   * - 54
     - At ff the conversion deck had no operating point at the bench's 1 TOhm shunt, so bench
       preset gave no figure there. fwin's clock-gate nor and both flops' output nors had inner nodes
       between two off devices while the counter was cleared, and div23's dynamic nodes have no
       defined level while fwin holds its clock low.
     - serious
     - fwin ties its three stack nodes low while cleared. The conversion solves its operating point
       at 1 GOhm, holds every node there with ``.ic`` and runs at 1 TOhm. The div23 nodes are
       *open*, since div23 is the divider's cell.
     - bench preset at ff; doc/notes/fdc-ff-start.md; ``tests/test_preset.py`` (the held start).
   * - 55
     - lock_time was judged with the replicas 5 % off the main ring, while the preset row lets the
       ring start 10 % off. Without the boost, the design calculator gave 576 ns at tt from a 10 %
       start (bench model on 86203d3), 24 ns under the limit, and with a fixed 48-cycle boost and
       the replicas at the limit the real-number loop took 614 ns at ss.
     - serious
     - Bench model searches the replicas' offset at each corner so that the worst start of a scan
       over every retarget is 10 % fast and 10 % slow, runs the lock sweep there and prints every
       start. With the boost of row 49 and the table of row 60 the worst lock is 422, 406 and
       370 ns at tt, ss and ff.
     - bench model (``lock_ns``, its worst pair, the offsets and every start);
       ``tests/test_model.py`` (offset search, sweep and scan parsing, the boosted cycle model).
   * - 56
     - The logic bench ran on model/fit_tt.params, fitted from an earlier netlist with bands 0, 1
       and 7 stood in from their neighbours (band 0 16 % slow at tt) and W typed in, and nothing
       noticed when the cells moved on. The ring was measured only from 0.20 to 0.50 V, where band
       5 at ss cannot reach 2.75 GHz, so a retarget that needs 0.51 V never locked in the model.
     - serious
     - Every band is run at every corner from 0.20 to 0.55 V. The fit names the cells it was
       measured on with their SHA-256 and the command that makes it (``make fit``).
     - ``tests/test_model.py`` fails when the cells in spice/ no longer match the committed fit.
   * - 57
     - A key missing from a fit fell back to the model's first-cut parameter without a word, so a
       fit without the boost's pump codes, ``lf.r_boost``, the pump's leakage, the ring's range or
       the watchdog still ran.
     - serious
     - A missing key is ``$fatal``, and the fit carries every key the models read, measured at the
       corner where the key is a property of a block.
     - ``tests/test_model.py`` (a fit without any of thirteen keys stops the run; the fit of a
       synthetic corner is read back by every model).
   * - 58
     - W and 2W were read where the taps and the reset cross vdd/2, 7.5 to 17.5 ps above the skew
       at which the flags really turn, so every real-number lock count allowed larger errors than
       the detector does.
     - serious
     - A second run sets fb late and early around that estimate, one reference cycle a skew, and
       reads the flags as the logic does.
     - bench model (``w_ps``, ``w2_ps`` and a line for each side); ``tests/test_model.py``.
   * - 59
     - In the real-number loop a conversion started while an aborted one still waited gave no
       answer, so a retarget abandoned in the fine conversion took a stale tap and started 15 % slow
       at tt; and the filter model, resting on a 1 ns step, let the precharge run up to 9 mV past
       its tap.
     - serious
     - Each conversion waits in its own thread, and a change of any input ends the filter model's
       rest at once.
     - ``tests/test_model.py`` (both cases fail on the former models); the lock sweep's starts.
   * - 60
     - With the probe rule of row 50, ratio 8 at ss locks in band 4 at 0.397 V, and the pump table
       gave it 49.25 degrees of phase margin with R and C at 0.8.
     - serious
     - The table is chosen again over the three corners: CODE_TABLE = 32'h7677_7667, and again
       on the scaled ring (row 78)
       (doc/notes/model-code-table.md).
     - bench model (``pm_min_deg`` 54.88, 51.85 and 55.47 at tt, ss and ff).
   * - 61
     - At ff the ring bias's tail floated between the control device and its degeneration device
       while the ring was stopped (17.9 mV between two shunts), and pre's dx floated between the
       done NOR's two PMOS while go was low (about 475 mV), so the operating points of the decks
       that hold them rested on leakage.
     - serious
     - The tail goes to vss through 10 MOhm, where it sits while the ring runs, and a one-fin NMOS
       holds dx low while go is low (doc/notes/ff-held-nodes.md).
     - ``bench/oppoint.py`` at tt, ss and ff (doc/operating_points.md, the tail under 1 mV); benches
       preset, model and loop at ff in the CI of a6ea24a.
   * - 62
     - The preset bench gave no figure at ff, so preset_error was judged at two corners of three.
     - serious
     - Rows 54 and 61. Each bench's shunt is stated in doc/operating_points.md.
     - bench preset at ff: 8.49 % (seed 1, ratio 12) in the CI of a6ea24a, 6.31 and 6.01 % at tt and
       ss.
   * - 63
     - The design calculator took R, C1 and C2 as typed-in nominal values, so bandwidth and phase
       margin did not follow lf.sp.
     - minor
     - Bench model reads R, C1 and C2 from lf.sp's subcircuit and scales them with the corner, and
       measures R with boost high from an operating point at five vz levels.
     - bench model prints the values it took (``fit: R ...``); ``tests/test_model.py``.
   * - 64
     - ``make loop`` stopped on a missing scipy on a fresh clone, since only ``.ci/run`` made the
       venv, so neither of the README's commands worked on a new machine.
     - minor
     - Every Makefile target that runs Python makes build/venv first (doc/notes/fresh-machine-venv.md).
     - ``make pytest`` on a fresh clone with an empty HOME; the clean-clone CI of a6ea24a ran
       ``make test`` with no venv.
   * - 65
     - flow/constraint.sdc clocked wdog_clk at 2000 ps, half the watchdog's rate at ff, so the
       watchdog's paths were timed at half their fastest rate.
     - minor
     - wdog_clk at 950 ps, under the watchdog's period at ff from the div bench (1013.4 ps), which
       the project's row wdog_fast holds at 950 ps or more (doc/notes/flow-wdog-clock.md).
     - bench flow (no violation; setup slack 408.3 ps and hold slack 10.2 ps at 1013 ps in the CI
       of a6ea24a, 347.5 and 14.1 ps at 950 ps); row wdog_fast of bench div.
   * - 66
     - The jitter figure differed across signoff/pending (8.3 ps), the README (7.4) and a note (6.6),
       each from a different run.
     - minor
     - The pending rows and the README's results take their figures from one named clean-clone CI
       run.
     - the CI of a6ea24a: 7.39 ps at tt (estimate), in signoff/pending and the README.
   * - 67
     - The whole signoff run took 256 minutes of CPU against 180 (loop 67, preset 48 and model 32
       over three corners), so CI would not finish in 120 minutes on a 2-core machine.
     - serious
     - The loop bench starts from the main ring's staircase with no replica sweep, the watchdog is
       out of the lock run, the settling run's oscillator runs at the ring's rate on the sparse
       solver, and the preset bench runs each main-ring pair once a seed, fine sweeps of four
       replicas and 2 ns holds (doc/notes/loop-bench-cpu.md, doc/notes/preset-cpu.md). One
       conversion deck a replica was tried and cost as much as the whole deck.
     - the CI of a6ea24a: 86 minutes of CPU and 16 of wall time, every bench under 11 minutes a
       corner (preset 608 s at ff the largest).
   * - 68
     - A pump code table with a code over 8 is boosted less than four times (the boost holds the
       code at 31), so a retuned table could halve the boost's gain step at one ratio unnoticed.
     - minor
     - Bench model refuses a table with a code over 8, and analyses boost mode from the held code.
     - ``tests/test_model.py`` (tables with 9 and 10 are refused).
   * - 69
     - The dummy branch's buffer, with a one-unit tail, might saturate at the boost codes, where the
       idle difference of the two banks grows with the code.
     - minor
     - None needed: with the boost bank on its own switches the largest V(vdm) - V(vctl) at ss on
       CI's seeds is 16.84 mV, far from a saturated buffer (doc/notes/cp-boost-bank.md).
     - bench pfdcp prints ``vdm_mv`` at each seed and level (16.84 mV at ss in the CI of a6ea24a).
   * - 70
     - The div bench clocked the divider at a fixed 5.4, 3.9 and 5.4 GHz at tt, ss and ff while the
       ring reaches 5.64, 4.65 and 6.39 GHz, and signoff never ran the div or pre benches, since no
       row named their figures.
     - serious
     - Bench div measures the pump's upper compliance for each code of the table, runs the ring in
       band 7 there and counts every ratio at that rate (doc/notes/div-top-rate.md). The project's
       rows div_count, div_release, div_power, wdog_fast, wdog_slow, wdog_power, pre_error,
       pre_time and pre_leak bound the div and pre benches' figures (doc/notes/pre-rows.md).
     - bench div at every corner (5.859, 4.651 and 6.853 GHz, no ratio error); bench pre at every
       corner; ``tests/test_div.py``.
   * - 71
     - No device carries asej, adej, psej or pdej, and BSIM-CMG derives none of them from the fin
       count, so the schematic has no source or drain junction capacitance at all. With the fin
       rule the former ring's top at ss fell from 4.65 to 3.83 GHz, under ring_high, and the
       window margin at ss went to -4.49 %.
     - serious
     - The fin rule of doc/junctions.md, applied by ``bench/junctions.py annotate``, once the ring
       has the speed to carry it (*open*, ``junction_areas``).
     - ``bench/junctions.py check`` (CJDT 0 without geometry, 36.4 aF a fin at 0 V with it);
       ``tests/test_junctions.py``; the ring bench at ss after the rule.
   * - 72
     - The obuf bench resets the buffers 800 ps after the last gate edge, while the buffer's
       opening latency reaches about three ring periods (805 ps at ss with R and C low), so at that
       crossing the bench found no pulse and gave no gate_pulse figure.
     - minor
     - The bench resets the buffers four ring periods after the last gate edge.
     - bench obuf at ss with R and C at 0.8: 122.67 ps (doc/notes/junction-obuf-opening-latency.md);
       ``make crossings``.
   * - 73
     - On ten seeds at ss the pump's up and down currents differed by up to 7 % and the dummy node sat
       35 mV off vctl, which gave 13.1 ps of static phase error; the detector's own mismatch moved it
       by 2.5 ps at most.
     - minor
     - The replica leg is 16 units, the NMOS banks and diode are at 168 nm with 8 fins a unit, the
       PMOS side at 12 fins a unit and the dummy buffer's tail at 4 units, with the same device
       count (doc/notes/cp-static-phase-split.md, doc/notes/cp-matching.md).
     - ``make sweep-pfdcp`` (worst 9.465 ps at ss on a619afb, doc/pfdcp_sweep.md); row
       static_phase; bench pfdcp with ``PFDCP_DRAW`` for the split by cell.
   * - 74
     - The boost codes fell 12.7 % below code x Iu at the top of the control range at ss, where the
       PMOS bank ran out of headroom.
     - minor
     - The PMOS side at 12 fins a unit (row 73).
     - bench pfdcp ``boost_iu_pct`` (5.28, 9.17 and 4.15 % at tt, ss and ff on a619afb); the
       crossing ss_rc_low is *open* (``boost_pump_range``).
   * - 75
     - The dummy branch's buffer keeps a systematic offset of about 8 to 15 mV from vctl at 0.20 V,
       where its diode-connected input device has about 73 mV across it, worth 1 to 2 ps of static
       phase error.
     - minor
     - None yet (*open*).
     - bench pfdcp ``vdm_mv`` at each seed and level.
   * - 76
     - The ring ran on about 0.2 mW of the 13 mW budget with minimum-length header and control
       devices, and the jitter estimate was 7.39 ps at tt against 5 ps (ring devices 6.06 ps,
       control path 4.03 ps).
     - serious
     - Every device of vco_cell and vco_bias has six times its fins, the main header is at 42 nm and
       the control device at 84 nm, with the same device count (doc/notes/ring-noise-scaling.md).
     - bench noise (row jitter, estimate); bench ring (power at 3.75 GHz).
   * - 77
     - The band bank's capacitors scaled with cscale while the ring's MOS load did not, so the
       binary steps grew unevenly at ss, the window margin was 1.89 % there, and a replica 3 % off
       failed calibration at ratio 10.
     - serious
     - The bank is gate capacitance on bank lines driven from the band bits, re-weighted (35, 77 and
       163 fins) for even steps at every corner (doc/notes/ring-bank-gate-capacitance.md,
       doc/notes/ring-window-margin.md).
     - the project's row window_margin at every corner; bench ring refuses bands out of order
       (``tests/test_ring.py``).
   * - 78
     - On the scaled ring the code table of row 60 gave 49.89 degrees of phase margin at ss.
     - serious
     - CODE_TABLE = 32'h7866_6666, chosen over the three corners with ``bench/model.py --choose``
       (doc/notes/ring-code-table.md).
     - bench model (``pm_min_deg`` at every corner).
   * - 79
     - With the replicas 9 % slow at ss, ratio 15 had no band whose window held it, so the model
       bench's offset scan stopped.
     - serious
     - The ring's range is widened at both ends (doc/notes/ring-range-replica-offset.md).
     - bench model's offset scan at every corner; bench ring (``fmin_ghz``, ``fmax_ghz``).
   * - 80
     - The first kick of the noise bench came at 2.5 ns, while the ring's period was still
       settling, and its shift alone set the rms sensitivity (1.26e14 rad/C with it, 5.7e13
       without), so the ring's noise power was about 4.8 times too high.
     - serious
     - A free run gives the settled period, the kicks start after 6.5 ns, each kick's shift is fitted
       with equal edge counts on both sides, and every run kicks again at four times the charge and
       fails unless the shifts scale by 4 within 10 % (doc/notes/noise-kick-linearity.md).
     - bench noise (the kick ratio at p0 and on each rail); ``tests/test_noise.py``.
   * - 81
     - The kicks were spaced from the nominal period, so with the ring 0.9 % off the twenty kicks
       covered less than a tenth of a cycle.
     - serious
     - Kicks are spaced from the measured period, and the bench fails when the largest gap between
       kick phases is over 1.5 times the mean (doc/notes/noise-kick-spacing.md).
     - bench noise; ``tests/test_noise.py`` (a clustered set of phases fails).
   * - 82
     - Flicker noise was weighted by the mean square of the impulse sensitivity rather than by its
       DC part, which overstated it at p0 by a factor of about 200.
     - minor
     - Each device's spectrum is split into white and flicker parts, flicker weighted by the square
       of the sensitivity's DC part and white by its mean square, and the bench prints which
       (doc/notes/noise-flicker-weighting.md).
     - bench noise; ``tests/test_noise.py``.
   * - 83
     - The ring's headers were counted as moving the ring a quarter as much as vb does, with no
       measurement behind the factor.
     - minor
     - The header rails are kicked like p0, at an eighth of its charge where the response is linear
       (doc/notes/noise-ring-headers.md).
     - bench noise (``rj_header_ps``); ``tests/test_noise.py``.
   * - 84
     - The jitter budget had no detector, divider or reference-buffer term.
     - minor
     - The detector's and divider's edges are traced back to their source nodes, each node's noise
       taken over its slew at the crossing (doc/notes/noise-edge-paths.md). No reference buffer
       exists in spice/ (*open*, ``reference_buffer``).
     - bench noise (``rj_pfd_ps``, ``rj_div_ps``, and ``rj_refbuf_ps`` printed as not built).
   * - 85
     - A lock-time table built on a model fit from other cells or other logic would not be the
       signoff row's figure.
     - minor
     - bench/lock_table.py refuses a fit whose cells hash differs from spice/, and re-runs the preset
       sweeps and fails unless they equal bench model's own lock_ns.
     - ``tests/test_lock_table.py`` (``test_corner_fit_refuses_a_fit_of_other_cells``); every
       ``make lock-table`` run.
   * - 86
     - Datasheet and README figures typed by hand drift from the run they name, and the datasheet's
       port table from spice/pll.sp (code4 and boost were missing).
     - minor
     - Both are generated by bench/datasheet.py from one run's report, which fails on a missing row
       or corner, a garbled report, or a port table that differs from the netlist.
     - ``tests/test_datasheet.py``.
   * - 87
     - The devices carried no source or drain junction geometry, so the schematic had no junction
       capacitance, and a fin count changed later could leave a device's geometry stale.
     - serious
     - Every device carries asej, adej, psej and pdej by the fin rule (doc/junctions.md); the ring's
       fixed load gave up what its junctions add (doc/notes/ring-junction-load.md).
     - ``tests/test_junctions.py`` (every device in spice/ follows the rule); every bench.
   * - 88
     - The flow's timing repair can be switched off (SKIP_CTS_REPAIR_TIMING,
       SKIP_INCREMENTAL_REPAIR), which leaves hold at the fast corner at -26.3 ps, and nothing showed
       that flow_hold would catch it.
     - minor
     - tests/faults/flow_skip_repair.patch is a [[fault]] on flow_hold.
     - signoff's faults check; the planted ``signoff sim flow`` on a93c0ea (hold -26.3 ps).
   * - 89
     - The jitter budget printed no reference-buffer term, although the detector's two input
       inverters on ref buffer the reference.
     - minor
     - bench noise splits the ref path at the buffer's output (ref_i) and prints the two inverters'
       share as rj_refbuf_ps (0.0227 ps at tt), the rest of the detector as rj_pfd_ps.
     - bench noise; ``tests/test_noise.py`` (the split, and paths without one buffer output fail).
   * - 90
     - A preset ring deck at a charge tolerance of 1e-15 can stop on a time step too small (3 ps at
       ff does).
     - minor
     - The deck runs again at 1e-16 and the bench names it on its ``* runs repeated`` line
       (doc/notes/preset-charge-tolerance.md).
     - ``tests/test_preset.py`` (the stall cases); preset runs tol_tt, tol_ss and tol_ff.
   * - 91
     - A bank device on the wrong bank line puts the bands out of order; the ring bench stops on it
       with an error instead of failing a row, so no fault can name it.
     - minor
     - Listed miss: tests/faults/ring_band_bits_swapped.patch is kept and not entered as a [[fault]]
       (doc/notes/faults-ring-and-pump.md). The two circuit faults are the floor device at the
       control device's length (band_overlap) and pump bank 2 at one unit (bw_low).
     - signoff's faults check for the two entered faults; the listed miss is run by hand only.
   * - 92
     - The logic bench's cases with a ring too slow for ratio 15 used a fixed factor of 0.70, which
       on a faster fit let ratio 15 calibrate, so the case no longer tested a calibration that cannot
       succeed.
     - serious
     - The factor is computed from the fit so that band 7 at V5 lies halfway between ratios 14 and
       15 (doc/notes/logic-narrow-scale.md).
     - bench logic (narrow, refused_calibration).
   * - 93
     - With the junction geometry at ss, and with 2x wire load, the detector's window flags turned
       outside the fixed skews that bench model, bench loop and bench pfdcp tried around their first
       estimate, so those benches stopped.
     - serious
     - The flag searches widen past a sweep that misses the threshold, a fixed number of times, and
       fail after that (bench/flag_search.py).
     - ``tests/test_flag_search.py``; bench model and bench loop at ss in CI; ``make wires``.
   * - 94
     - bench noise found no operating point at ff on the scaled ring (ring_band4_4p deck).
     - minor
     - The noise bench's ring decks start from zero with uic, as the ring bench's do.
     - bench noise at ff in ``make wires`` (1x ran to its end; 2x stopped on the rail kicks'
       linearity check, doc/notes/wire-loads-2x.md).
   * - 95
     - fcmp stored its offset with the input pair in triode, so a 17.6 mV draw misread a replica
       11 % fast.
     - serious
     - Every stage stores its offset at its gates (doc/notes/fcmp-offset-storage.md).
     - bench preset's comparator case; ``make sweep-comparator``.
