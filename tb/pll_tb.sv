// Closed-loop testbench of pll_ctrl against the real-number models
`timescale 1ns/1fs

module pll_tb;
  import model_file::*;

  localparam real TREF = 4.0;
  localparam real LOCK_LIMIT_NS = 600.0;

  // reference with a phase offset the cases can step, or a fixed lag behind the feedback
  logic ref_clk = 0;
  logic fb;
  logic ref_run = 1;
  real  ref_shift = 0;
  real  ref_lag = 0;
  real  ref_base = 2.0;

  always begin
    if (ref_lag > 0) begin
      @(posedge fb);
      #(ref_lag);
    end else begin
      #(ref_base + ref_shift - $realtime);
    end
    if (ref_run) ref_clk = 1;
    #(TREF / 2);
    ref_clk = 0;
    ref_base += TREF;
  end

  // logic and models
  logic       rst_n = 0;
  logic [1:0] reg_sel = 0;
  logic       reg_wr = 0, reg_rd = 0;
  logic [7:0] reg_wdata = 0;
  logic [8:0] reg_rdata;
  logic       win, win2, done, up, dn, wdog_clk;
  logic [4:0] q;
  logic [2:0] band, p;
  logic [4:0] code;
  logic [3:0] sel;
  logic       boost;
  logic       bias_en, pfd_en, ring_en, fdc_en, fdc_fine, pre_go, div_rst, gate, rstb;
  logic       p0, p2, p4, p6, ck0, ck90, ck180, ck270;
  real        vctl, vz, i_vz, i_vctl, freq;

  // the bench builds one case on logic with other parameters (iverilog -DLOGIC_PARAMS=...)
`ifndef LOGIC_PARAMS
  `define LOGIC_PARAMS
`endif
  pll_ctrl #(`LOGIC_PARAMS) dut (
    .ref_clk, .wdog_clk, .rst_n, .reg_sel, .reg_wr, .reg_rd, .reg_wdata, .reg_rdata,
    .win, .win2, .q, .done, .band, .code, .boost, .p, .sel, .bias_en, .pfd_en, .ring_en, .fdc_en,
    .fdc_fine, .pre_go, .div_rst, .gate, .rstb
  );

  pfd_model   u_pfd (.ref_clk, .fb, .en(pfd_en), .up, .dn, .win, .win2);
  cp_lf_model u_cp (.up, .dn, .code, .boost, .en(bias_en), .pre_vz(i_vz), .pre_vctl(i_vctl), .vctl, .vz);
  ring_model  u_ring (.vctl, .en(ring_en), .band, .p0, .p2, .p4, .p6, .freq);
  div_model   u_div (.ck(p0), .p, .rst(div_rst), .fb);
  fdc_model   u_fdc (.ref_clk, .en(fdc_en), .fine(fdc_fine), .band, .p, .q);
  pre_model   u_pre (.go(pre_go), .sel, .vz, .i_vz, .i_vctl, .done);
  obuf_model  u_obuf (.p0, .p2, .p4, .p6, .gate, .rstb, .ck0, .ck90, .ck180, .ck270);
  wdog_model  u_wdog (.en(1'b1), .ck(wdog_clk));

  // bookkeeping
  integer failures = 0;
  integer checks = 0;
  real    write_time = 0;
  integer write_ratio = 8;
  real    lock_worst = 0;
  string  name;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %.3f ns %s: %s", $realtime, name, what);
    end
  endtask

  // register port, driven between reference edges
  task automatic write_ctrl(input integer ratio, input bit preset = 1, input bit relock = 1);
    @(negedge ref_clk);
    reg_sel   = 0;
    reg_wdata = {2'b0, relock, preset, 4'(ratio)};
    reg_wr    = 1;
    write_time  = $realtime;
    write_ratio = ratio;
    @(negedge ref_clk);
    reg_wr = 0;
  endtask

  task automatic read_reg(input logic [1:0] select, output logic [8:0] value);
    @(negedge ref_clk);
    reg_sel = select;
    reg_rd  = 1;
    @(negedge ref_clk);
    reg_rd = 0;
    value  = reg_rdata;
  endtask

  // time from the last write to lock, or -1
  task automatic wait_lock(input real limit, output real elapsed);
    real start;
    start = $realtime;
    while (!dut.lock && $realtime - start < limit) #1;
    elapsed = dut.lock ? $realtime - write_time : -1;
  endtask

  task automatic wait_idle(input real limit, output bit ok);
    real start;
    #(2 * TREF);
    start = $realtime;
    while (dut.busy && $realtime - start < limit) #1;
    ok = !dut.busy;
  endtask

  // one retarget with its lock time, held to the limit when asked
  task automatic retarget(input integer ratio, input bit preset, input real limit);
    real elapsed;
    write_ctrl(ratio, preset);
    #5;
    wait_lock(4000, elapsed);
    check(elapsed >= 0, $sformatf("no lock at ratio %0d", ratio));
    if (elapsed >= 0) begin
      $display("LOCK %s ratio=%0d preset=%0d ns=%.1f", name, ratio, preset, elapsed);
      check(elapsed <= limit, $sformatf("lock at ratio %0d took %.1f ns", ratio, elapsed));
      if (preset && elapsed > lock_worst) lock_worst = elapsed;
    end
  endtask

  task automatic locked_at(input integer ratio);
    real target;
    target = ratio * 1e9 / TREF;
    check(dut.lock && gate, $sformatf("not locked with the gate open at ratio %0d", ratio));
    check(freq > 0.995 * target && freq < 1.005 * target,
          $sformatf("ring at %.4f GHz for ratio %0d", freq / 1e9, ratio));
  endtask

  task automatic stop_reference(input real outage);
    real start;
    ref_run = 0;
    start = $realtime;
    #40;
    check(!gate && !pfd_en && !fdc_en && !pre_go, "gate, PFD, converter or precharge still on 40 ns into an outage");
    #(outage - ($realtime - start));
    ref_run = 1;
    #(4 * TREF);
    check(!dut.lock && dut.lor_flag, "lock not cleared or lor not flagged after the reference returned");
  endtask

  task automatic wait_state(input logic [3:0] state, input real limit, output bit ok);
    real start;
    start = $realtime;
    while (dut.state != state && $realtime - start < limit) #0.5;
    ok = dut.state == state;
  endtask

  // every stored band must bracket its ratio on the converter
  task automatic check_table();
    for (int r = 0; r < 8; r++)
      if (!dut.cal_fail[r]) begin
        logic [4:0] answer;
        answer = u_fdc.answer(dut.band_table[r], 3'(r));
        check(answer != 5'b11111 && answer != 5'b00000 || dut.band_table[r] == 0 || dut.band_table[r] == 7,
              $sformatf("band %0d stored for ratio %0d reads %b", dut.band_table[r], r + 8, answer));
      end
  endtask

  // ------------------------------------------------------------------------------------------------
  // assertions held through every case

  // no runt on any output phase
  real last_edge [0:3];
  initial for (int i = 0; i < 4; i++) last_edge[i] = 0;

  task automatic pulse(input int index);
    if (rst_n && $realtime - last_edge[index] < 0.1)
      check(0, $sformatf("output phase %0d pulse of %.1f ps", index, ($realtime - last_edge[index]) * 1e3));
    last_edge[index] = $realtime;
  endtask

  always @(ck0)   pulse(0);
  always @(ck90)  pulse(1);
  always @(ck180) pulse(2);
  always @(ck270) pulse(3);

  // the gate opens only in lock, at the written ratio
  always @(posedge gate) begin
    real target;
    target = dut.ctrl_ratio * 1e9 / TREF;
    check(dut.lock, "gate opened without lock");
    check(freq > 0.99 * target && freq < 1.01 * target,
          $sformatf("gate opened at %.3f GHz for ratio %0d", freq / 1e9, dut.ctrl_ratio));
    check(ring_en && pfd_en, "gate opened with the ring or PFD off");
  end

  // the gate is closed and applied before the ring stops
  always @(negedge ring_en)
    if (rst_n) check(u_obuf.open == 4'b0000, "ring stopped with an output gate open");

  // sequencing of the analog enables
  always @(fdc_en or pre_go or ring_en or pfd_en or gate) begin
    #0;
    check(!(fdc_en && pre_go), "converter and precharge on together");
    check(!(pre_go && ring_en), "precharge with the ring running");
    check(!(pfd_en && !ring_en), "PFD on with the ring stopped");
    check(!(gate && !(pfd_en && ring_en)), "gate open with the loop off");
  end

  // the converter's level set moves only while it is off, and the fine conversion follows a bracket
  real fdc_en_change = -1;
  always @(fdc_en) fdc_en_change = $realtime;

  always @(fdc_fine)
    if (rst_n) begin : fine_moves
      real moved;
      moved = $realtime;
      #0.001;
      check(!fdc_en && fdc_en_change < moved, "fdc_fine moved with the converter on");
    end

  always @(posedge fdc_en) begin
    #0.001;
    if (fdc_fine) begin
      check(q != 5'b00000 && q != 5'b11111, $sformatf("fine conversion after the answer %b", q));
      check(dut.state == dut.CONVERT, "fine conversion in the band search");
    end
  end

  // the PFD is on by the time the divider is released, so it sees the first feedback edge
  real pfd_rise = -1;
  always @(posedge pfd_en) pfd_rise = $realtime;

  always @(negedge div_rst)
    if (rst_n) begin : release_order
      real released;
      released = $realtime;
      #0.001;
      check(pfd_en && pfd_rise <= released, "divider released before the PFD was enabled");
    end

  // nothing the loop holds may move while either domain flags a lost reference
  always @(band or p or sel or ring_en or fdc_fine)
    if (rst_n && (dut.lor_wdog || dut.lor_seen))
      check(0, $sformatf("band %0d, p %0d, sel %0d, ring_en %0d, fdc_fine %0d set while the reference is flagged lost",
                         band, p, sel, ring_en, fdc_fine));

  // The boost ends as the loop freezes, so the pump code may move then, to the table's code, and at
  // no other time while the reference is flagged lost.
  real lor_rise = -1;
  always @(posedge dut.lor_wdog) lor_rise = $realtime;

  always @(code or boost)
    if (rst_n && (dut.lor_wdog || dut.lor_seen)) begin : frozen_code
      #0;
      check($realtime == lor_rise && !boost && code == table_code(p),
            $sformatf("code %0d, boost %0d set while the reference is flagged lost", code, boost));
    end

  // ------------------------------------------------------------------------------------------------
  // acquisition boost

  // a forced table entry stands in for the table in the saturation check of case boost
  bit         code_forced = 0;
  logic [3:0] forced_code;

  function automatic logic [4:0] table_code(input logic [2:0] ratio_code);
    return code_forced ? {1'b0, forced_code} : {1'b0, dut.CODE_TABLE[4 * ratio_code +: 4]};
  endfunction

  function automatic logic [4:0] boosted_code(input logic [2:0] ratio_code);
    integer four;
    four = 4 * table_code(ratio_code);
    return four > 31 ? 5'd31 : 5'(four);
  endfunction

  // zero from reset, or an entry of the table
  function automatic bit in_table(input logic [4:0] value);
    if (value == 0) return 1;
    for (int r = 0; r < 8; r++)
      if (value == {1'b0, dut.CODE_TABLE[4 * r +: 4]}) return 1;
    return 0;
  endfunction

  // it rises with ring_en and pfd_en on the release edge
  real    ring_rise = -1, boost_rise = -1;
  integer boosts = 0, boost_edges = 0, edges_after_boost = 0;
  integer clean_run = 0, boost_length = -1, boost_shortest = 0, boost_longest = 0, boosts_run = 0;
  bit     boost_due = 0;

  always @(posedge ring_en) ring_rise = $realtime;

  // Our own count of the clean comparisons in a row, from win as the logic samples it on each edge
  // of the boost. boost_due marks the edge on which the boost must end.
  always @(posedge ref_clk) begin
    boost_edges++;
    edges_after_boost++;
    if (boost) begin
      clean_run = win ? 0 : clean_run + 1;
      boost_due = boost_edges >= dut.BOOST_MIN && clean_run >= dut.BOOST_CLEAN || boost_edges >= dut.BOOST_MAX;
    end
    #0.001;
    if (boost && boost_due)
      check(0, $sformatf("boost still high %0d reference edges after it rose, after %0d clean comparisons in a row",
                         boost_edges, clean_run));
  end

  always @(posedge boost) begin : boost_start
    real risen;
    risen = $realtime;
    boosts++;
    boost_edges = 0;
    clean_run = 0;
    boost_due = 0;
    boost_rise = risen;
    #0.001;
    check(ring_rise == risen && pfd_rise == risen && dut.state == dut.ACQUIRE,
          "boost rose without the ring and PFD starting on the same edge");
  end

  // it lasts until the loop is clean, within BOOST_MIN to BOOST_MAX, unless a write or a lost
  // reference cuts it short
  always @(negedge boost)
    if (rst_n) begin : boost_end
      integer edges, run;
      bit     due;
      edges = boost_edges;
      run   = clean_run;
      due   = boost_due;
      edges_after_boost = 0;
      #0.001;
      if (dut.lor_wdog) begin
        check(code == table_code(p), "code not the table's as the loop froze");
      end else if (dut.state == dut.ACQUIRE) begin
        check(edges >= dut.BOOST_MIN, $sformatf("boost ended %0d reference edges after it rose, before BOOST_MIN", edges));
        check(edges <= dut.BOOST_MAX, $sformatf("boost ended %0d reference edges after it rose, after BOOST_MAX", edges));
        check(due, $sformatf("boost ended %0d reference edges after it rose, after %0d clean comparisons in a row",
                             edges, run));
        boost_length = edges;
        if (boosts_run == 0 || edges < boost_shortest) boost_shortest = edges;
        if (boosts_run == 0 || edges > boost_longest) boost_longest = edges;
        boosts_run++;
      end else begin
        check(dut.state == dut.STOP && !dut.pend_valid, $sformatf("boost ended in state %0d without a write", dut.state));
      end
    end

  // four times the table's code while it is high and the table's code after, on a running loop only
  always @(code or boost or p or ring_en or pfd_en or dut.state)
    if (rst_n) begin : boost_code
      #0.001;
      if (boost)
        check(ring_en && pfd_en && dut.state == dut.ACQUIRE && code == boosted_code(p),
              $sformatf("boost with code %0d at ratio %0d in state %0d, ring_en %0d, pfd_en %0d", code, p + 8,
                        dut.state, ring_en, pfd_en));
      else if (ring_en)
        check(code == table_code(p), $sformatf("code %0d at ratio %0d, %0d expected", code, p + 8, table_code(p)));
      else
        check(in_table(code), $sformatf("code %0d with the loop stopped", code));
    end

  // lock is counted only once the boost has ended, and every start boosts
  always @(posedge dut.lock) begin
    check(!boost, "lock declared during the boost");
    check(boost_rise >= ring_rise, "lock without a boost since the ring started");
    check(edges_after_boost >= dut.LOCK_CYCLES,
          $sformatf("lock %0d reference edges after the boost ended", edges_after_boost));
  end

  // events that the cases count
  integer lock_rises = 0, gate_falls = 0, ring_stops = 0, unlocked_entries = 0;
  always @(posedge dut.lock) lock_rises++;
  always @(negedge gate) if (rst_n) gate_falls++;
  always @(negedge ring_en) if (rst_n) ring_stops++;
  always @(dut.state) if (dut.state == dut.UNLOCKED) unlocked_entries++;

  // Phase error of each pair of edges, positive when the reference leads. Only edges that the PFD
  // compares count, so the reference edge that starts the ring, with pfd_en still low, is left out.
  real    ref_rise = -TREF, fb_rise = -TREF, phase_error = 0;
  integer pairs = 0;

  always @(posedge ref_clk) if (pfd_en) begin
    ref_rise = $realtime;
    if (ref_rise - fb_rise < TREF / 2) begin
      phase_error = fb_rise - ref_rise;
      pairs++;
    end
  end

  always @(posedge fb) if (pfd_en) begin
    fb_rise = $realtime;
    if (fb_rise - ref_rise < TREF / 2) begin
      phase_error = fb_rise - ref_rise;
      pairs++;
    end
  end

  // ------------------------------------------------------------------------------------------------
  // cases

  task automatic start_up();
    rst_n = 0;
    #20;
    rst_n = 1;
  endtask

  task automatic first_lock(input logic [7:0] failing = 0);
    real elapsed;
    start_up();
    wait_lock(8000, elapsed);
    check(elapsed >= 0, "no lock after start-up");
    check(dut.cal_done && dut.cal_fail == failing,
          $sformatf("calibration done %0d with cal_fail %b, %b expected", dut.cal_done, dut.cal_fail, failing));
    check_table();
    locked_at(8);
  endtask

  task automatic case_retarget();
    first_lock();
    for (int r = 9; r <= 15; r++) begin
      retarget(r, 1, LOCK_LIMIT_NS);
      #200;
      locked_at(r);
    end
    retarget(8, 1, LOCK_LIMIT_NS);
    #200;
    locked_at(8);
    retarget(15, 1, LOCK_LIMIT_NS);
    #200;
    locked_at(15);
    retarget(11, 1, LOCK_LIMIT_NS);
    #2000;
    locked_at(11);
    check(!dut.lol && !dut.timeout && !dut.range_err, "a sticky flag was set in clean retargets");
  endtask

  task automatic case_preset_off();
    first_lock();
    for (int r = 8; r <= 15; r++) begin
      retarget(r, 0, 2000);
      #200;
      locked_at(r);
    end
    check(!dut.lol && !dut.timeout, "lol or timeout in fallback retargets");
  endtask

  task automatic case_out_of_range();
    logic [8:0] value;
    first_lock();
    retarget(12, 1, LOCK_LIMIT_NS);
    #100;
    write_ctrl(5);
    #100;
    check(dut.range_err, "ratio 5 did not set range_err");
    check(dut.ctrl_ratio == 12, "ratio 5 changed CTRL");
    locked_at(12);
    read_reg(1, value);
    check(value[3] && value[0], "STATUS did not show range_err and lock");
    read_reg(1, value);
    check(!value[3], "range_err not cleared by the read");
  endtask

  // Replica and ring both too slow for ratio 15 in every band: the fastest band at V5 is put halfway
  // between the targets of ratios 14 and 15, whatever the fit, so ratio 14 still calibrates.
  task automatic narrow_rings();
    real factor;
    factor = 14.5e9 / TREF / u_ring.frequency(3'd7, u_fdc.level(4));
    for (int b = 0; b < 8; b++) begin
      u_ring.shape.scale[b] *= factor;
      u_fdc.shape.scale[b]  *= factor;
    end
    $display("NOTE %s rings scaled by %.3f", name, factor);
  endtask

  task automatic case_narrow();
    logic [8:0] value;
    #0.001;
    narrow_rings();
    first_lock(8'b1000_0000);
    retarget(12, 1, LOCK_LIMIT_NS);
    #100;
    write_ctrl(15);
    #500;
    check(dut.range_err, "ratio 15 did not set range_err");
    locked_at(12);
    read_reg(2, value);
    check(value[7] && value[8], "CAL did not show cal_fail for ratio 15 and cal_done");
  endtask

  // a: a new ratio during a retarget
  task automatic case_write_busy();
    real elapsed;
    bit  seen_fast;
    first_lock();
    retarget(12, 1, LOCK_LIMIT_NS);
    #300;
    write_ctrl(15);
    #(100 - ($realtime - write_time));
    write_ctrl(8);
    wait_lock(2000, elapsed);
    check(elapsed >= 0 && elapsed <= LOCK_LIMIT_NS, $sformatf("ratio 8 after 15 took %.1f ns", elapsed));
    if (elapsed >= 0) $display("LOCK %s ratio=8 preset=1 ns=%.1f", name, elapsed);
    if (elapsed > lock_worst) lock_worst = elapsed;
    #200;
    locked_at(8);
  endtask

  // writes during calibration wait for the table, and the last one is served
  task automatic case_write_calibration();
    real elapsed;
    start_up();
    #300;
    check(dut.sweep && !dut.cal_done, "not calibrating at 300 ns");
    write_ctrl(13);
    #100;
    write_ctrl(14);
    check(!dut.cal_done, "calibration finished before the second write");
    wait_lock(8000, elapsed);
    check(elapsed >= 0, "no lock after writes during calibration");
    check(dut.cal_done && dut.cal_fail == 0, "calibration incomplete or flagged");
    check(dut.ctrl_ratio == 14, $sformatf("ratio %0d acquired, 14 expected", dut.ctrl_ratio));
    check_table();
    #200;
    locked_at(14);
  endtask

  // b: reference lost during calibration
  task automatic case_lor_calibration();
    real elapsed;
    start_up();
    #300;
    check(dut.sweep && !dut.cal_done, "not calibrating at 300 ns");
    stop_reference(2000);
    wait_lock(8000, elapsed);
    check(elapsed >= 0, "no lock after an outage during calibration");
    check(dut.cal_done && dut.cal_fail == 0, "calibration not redone after the outage");
    check_table();
    #200;
    locked_at(8);
  endtask

  task automatic case_lor_convert();
    bit ok;
    real elapsed;
    first_lock();
    write_ctrl(13);
    wait_state(dut.CONVERT, 200, ok);
    check(ok, "no conversion after a write");
    #10;
    stop_reference(1000);
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after an outage during conversion");
    #200;
    locked_at(13);
    check(dut.lor_flag, "lor not flagged");
  endtask

  task automatic wait_fine(input real limit, output bit ok);
    real start;
    start = $realtime;
    while (!(dut.state == dut.CONVERT && fdc_fine) && $realtime - start < limit) #0.5;
    ok = dut.state == dut.CONVERT && fdc_fine;
  endtask

  task automatic case_lor_fine();
    bit ok;
    real elapsed;
    first_lock();
    write_ctrl(13);
    wait_fine(200, ok);
    check(ok, "no fine conversion after a write");
    #10;
    stop_reference(1000);
    check(fdc_fine, "fdc_fine not held through the outage");
    wait_state(dut.STOP, 500, ok);
    check(ok && !fdc_fine, "fdc_fine still high when the retarget restarts");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after an outage during the fine conversion");
    #200;
    locked_at(13);
  endtask

  // a write in the fine conversion abandons it like one in the coarse conversion
  task automatic case_write_fine();
    bit ok;
    real elapsed;
    first_lock();
    retarget(12, 1, LOCK_LIMIT_NS);
    #200;
    write_ctrl(15);
    wait_fine(200, ok);
    check(ok, "no fine conversion after a write");
    #10;
    write_ctrl(9);
    wait_lock(2000, elapsed);
    check(elapsed >= 0 && elapsed <= LOCK_LIMIT_NS, $sformatf("ratio 9 after an abandoned 15 took %.1f ns", elapsed));
    if (elapsed >= 0) $display("LOCK %s ratio=9 preset=1 ns=%.1f", name, elapsed);
    if (elapsed > lock_worst) lock_worst = elapsed;
    #200;
    locked_at(9);
  endtask

  task automatic case_lor_precharge();
    bit ok;
    real elapsed;
    first_lock();
    write_ctrl(14);
    wait_state(dut.PRECHARGE, 200, ok);
    check(ok, "no precharge after a write");
    #10;
    stop_reference(1000);
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after an outage during precharge");
    #200;
    locked_at(14);
  endtask

  task automatic case_lor_midlock();
    bit ok;
    real elapsed;
    first_lock();
    write_ctrl(12);
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");
    #60;
    stop_reference(1000);
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after an outage mid-lock");
    #200;
    locked_at(12);
  endtask

  // a long outage after lock: the loop drifts on leakage and must be retargeted, not reopened
  task automatic case_lor_locked();
    real elapsed, drift;
    first_lock();
    retarget(10, 1, LOCK_LIMIT_NS);
    #500;
    stop_reference(100000);
    drift = freq / (10 * 1e9 / TREF) - 1;
    $display("NOTE %s ring drift over the outage %.2f %%", name, drift * 100);
    #30;
    check(!gate, "gate open right after the reference returned");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after a 100 us outage");
    #200;
    locked_at(10);
  endtask

  // watchdog exactly aligned with the reference: no false loss of reference in lock
  task automatic case_lor_aligned();
    first_lock();
    retarget(15, 1, LOCK_LIMIT_NS);
    #20000;
    check(!dut.lor_flag, "false loss of reference with aligned clocks");
    locked_at(15);
  endtask

  // c: the target falls in a hole between two bands, 3 % from each
  // Bands overlap by more than one step, so every band that would still reach the target moves too.
  task automatic open_hole(input integer ratio);
    real target;
    integer below;
    target = ratio * 1e9 / TREF;
    below  = dut.band_table[ratio - 8];
    if (below == 7) below = 6;
    for (int b = 0; b < 8; b++) begin
      if (b <= below && u_fdc.frequency(b, u_fdc.level(4)) > target / 1.03) begin
        u_fdc.shape.scale[b] *= target / 1.03 / u_fdc.frequency(b, u_fdc.level(4));
        u_ring.shape.scale[b] = u_fdc.shape.scale[b];
      end
      if (b > below && u_fdc.frequency(b, u_fdc.level(0)) < target * 1.03) begin
        u_fdc.shape.scale[b] *= target * 1.03 / u_fdc.frequency(b, u_fdc.level(0));
        u_ring.shape.scale[b] = u_fdc.shape.scale[b];
      end
    end
  endtask

  task automatic retarget_into_hole(input integer ratio, output integer conversions);
    bit ok;
    conversions = 0;
    fork
      begin
        write_ctrl(ratio);
        wait_idle(6000, ok);
      end
      forever @(posedge fdc_en) conversions++;
    join_any
    disable fork;
    check(ok, "still busy 6 us after a retarget into a hole");
    $display("NOTE %s hole ended lock=%0d timeout=%0d conversions=%0d", name, dut.lock, dut.timeout, conversions);
  endtask

  // the loop can still reach the target above V5 of the slower band
  task automatic case_hole();
    integer conversions;
    first_lock();
    retarget(11, 1, LOCK_LIMIT_NS);
    #200;
    open_hole(13);
    retarget_into_hole(13, conversions);
    check(conversions <= 3, $sformatf("%0d conversions for a hole", conversions));
    check(dut.lock && gate, "no lock above V5 of the slower band");
  endtask

  // the ring tops out at V5, so the retarget must end in a timeout
  task automatic case_hole_stuck();
    integer conversions;
    first_lock();
    retarget(11, 1, LOCK_LIMIT_NS);
    #200;
    open_hole(13);
    u_ring.vmax = 0.45;
    retarget_into_hole(13, conversions);
    check(conversions <= 3 + 4 + 3, $sformatf("%0d conversions for a hole with a retry", conversions));
    check(dut.timeout && !dut.lock && !gate, "hole retarget did not end in a timeout with the gate closed");
  endtask

  // the ring drifts by one band after calibration: the retarget steps a band and updates the table
  task automatic case_drift();
    logic [2:0] stored;
    first_lock();
    stored = dut.band_table[2];
    for (int b = 0; b < 8; b++) begin
      u_fdc.shape.scale[b]  *= 1.25;
      u_ring.shape.scale[b] *= 1.25;
    end
    retarget(10, 1, LOCK_LIMIT_NS);
    #200;
    locked_at(10);
    check(dut.band_table[2] != stored, "table not updated after a drift");
  endtask

  // a ring held 6 % above the target whatever vctl and band: timeout, one re-search and retry, then give up
  task automatic case_no_lock();
    bit  ok;
    real held;
    first_lock();
    held = u_fdc.level(2);
    u_ring.vmin = held;
    u_ring.vmax = held;
    for (int b = 0; b < 8; b++) u_ring.shape.scale[b] *= 1.06 * 12 * 1e9 / TREF / u_ring.frequency(b, held);
    write_ctrl(12);
    wait_idle(6000, ok);
    check(ok, "still busy 6 us after a retarget that cannot lock");
    check(dut.timeout && !dut.lock && !gate, "no timeout, or a lock, with a dead ring");
    check(dut.retried, "no retry after the first timeout");
  endtask

  // d: errors between W and 2W never set lol; beyond 2W they do, and relock follows
  task automatic case_lol();
    real elapsed;
    first_lock();
    retarget(10, 1, LOCK_LIMIT_NS);
    #400;
    // exactly four comparisons at 70 ps, whatever the loop does meanwhile
    @(posedge ref_clk);
    ref_lag = 0.070;
    repeat (4) @(posedge ref_clk);
    ref_lag = 0;
    #400;
    check(!dut.lol && dut.lock, "a 70 ps error for 4 cycles set lol");
    @(negedge ref_clk);
    ref_shift = 0.7;
    #200;
    check(dut.lol, "a 700 ps phase step did not set lol");
    ref_shift = 0;
    write_time = $realtime;
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no relock after lol");
    #200;
    locked_at(10);
  endtask

  // the spread that overshoots most: R and C at 0.8
  task automatic case_spread();
    first_lock();
    for (int r = 8; r <= 15; r += 7) begin
      retarget(r, 1, LOCK_LIMIT_NS);
      #3000;
      locked_at(r);
    end
    check(!dut.lol, "lol after clean retargets at R and C 0.8");
  endtask

  // a write refused during calibration leaves CTRL to be acquired
  task automatic case_refused_calibration();
    real elapsed;
    #0.001;
    narrow_rings();
    start_up();
    #300;
    check(dut.sweep && !dut.cal_done, "not calibrating at 300 ns");
    write_ctrl(15);
    wait_lock(10000, elapsed);
    check(elapsed >= 0, "no lock after a write refused during calibration");
    check(dut.cal_done && dut.cal_fail == 8'b1000_0000, $sformatf("cal_fail %b after calibration", dut.cal_fail));
    check(dut.range_err, "ratio 15 did not set range_err");
    check(dut.ctrl_ratio == 8, $sformatf("CTRL holds ratio %0d, 8 expected", dut.ctrl_ratio));
    #200;
    locked_at(8);
  endtask

  // a write refused while frozen leaves CTRL to be acquired again
  task automatic case_refused_frozen();
    bit  ok;
    real elapsed;
    first_lock();
    retarget(12, 1, LOCK_LIMIT_NS);
    #300;
    ref_run = 0;
    #200;
    ref_run = 1;
    wait_state(dut.FROZEN, 100, ok);
    check(ok, "not frozen after a 200 ns outage");
    write_ctrl(5);
    check(dut.state == dut.FROZEN, "the write of ratio 5 did not land while frozen");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after a write refused while frozen");
    check(dut.range_err, "ratio 5 did not set range_err");
    check(dut.ctrl_ratio == 12, $sformatf("CTRL holds ratio %0d, 12 expected", dut.ctrl_ratio));
    #200;
    locked_at(12);
  endtask

  // outages of random length at random points of retargets, with a fixed seed
  integer seed = 20;

  task automatic case_lor_random();
    integer ratio;
    real    elapsed;
    first_lock();
    for (int i = 0; i < 24; i++) begin
      ratio = 8 + $unsigned($random(seed)) % 8;
      write_ctrl(ratio);
      #($unsigned($random(seed)) % 800);
      stop_reference(60 + $unsigned($random(seed)) % 340);
    end
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after the last outage");
    #200;
    locked_at(ratio);
  endtask

  // a steady error between W and 2W through acquisition never declares lock
  task automatic case_steady_error();
    bit     ok;
    integer rises;
    real    least, most, elapsed;
    first_lock();
    rises = lock_rises;
    write_ctrl(12);
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");

    // every comparison from the first one has the feedback 70 ps ahead
    ref_lag = 0.070;
    least = 1;
    most  = -1;
    repeat (200) begin
      @(pairs);
      if (phase_error < least) least = phase_error;
      if (phase_error > most) most = phase_error;
    end
    @(posedge ref_clk);
    ref_lag  = 0;
    ref_base = $realtime;
    $display("NOTE %s phase error %.1f to %.1f ps over 200 comparisons", name, least * 1e3, most * 1e3);
    check(least > -0.080 && most < -0.060, $sformatf("phase error %.1f to %.1f ps, -80 to -60 ps expected", least * 1e3, most * 1e3));
    check(dut.state == dut.ACQUIRE && lock_rises == rises && !dut.lol, "lock or lol with a steady 70 ps error");

    // the loop locks once the error goes
    wait_lock(6000, elapsed);
    check(elapsed >= 0, "no lock after the 70 ps error ended");
    #200;
    locked_at(12);
  endtask

  // The target is placed at a known control voltage of the stored band, with the ring stopped, and
  // the tap must be the quarter tap nearest it. Each bracket is tried in its lower and upper half,
  // in both orders.
  task automatic place(input integer ratio, input real at);
    integer used;
    real    target;
    target = ratio * 1e9 / TREF;
    used   = dut.band_table[ratio - 8];
    u_fdc.shape.scale[used]  *= target / u_fdc.frequency(used, at);
    u_ring.shape.scale[used] *= target / u_ring.frequency(used, at);
  endtask

  task automatic case_fine_tap();
    integer ratios [0:7] = '{10, 10, 13, 13, 9, 9, 14, 14};
    real    spots [0:7]  = '{0.310, 0.340, 0.440, 0.410, 0.255, 0.290, 0.385, 0.360};
    integer ideal, chosen;
    real    at, unit, elapsed;
    bit     ok;
    first_lock();
    unit = u_fdc.supply / 0.70;
    for (int i = 0; i < 8; i++) begin
      at = spots[i] * unit;
      ideal = $rtoi((spots[i] - 0.25) / 0.025);
      write_ctrl(ratios[i]);
      wait_state(dut.STOP, 100, ok);
      check(ok, $sformatf("no ring stop after the write of ratio %0d", ratios[i]));
      place(ratios[i], at);
      wait_state(dut.PRECHARGE, 200, ok);
      check(ok, $sformatf("no precharge at ratio %0d", ratios[i]));
      chosen = sel;
      $display("NOTE %s ratio %0d target at %.3f V: tap %0d, ideal %0d", name, ratios[i], at, chosen, ideal);
      check(chosen == ideal, $sformatf("tap %0d for a target at %.3f V, %0d expected", chosen, at, ideal));
      check(u_pre.tap(4'(chosen)) > at - 0.0125 * unit && u_pre.tap(4'(chosen)) < at + 0.0125 * unit,
            $sformatf("tap %0d at %.4f V is over 12.5 mV from the target at %.3f V", chosen, u_pre.tap(4'(chosen)), at));
      wait_lock(2000, elapsed);
      check(elapsed >= 0, $sformatf("no lock at ratio %0d", ratios[i]));
      #200;
      locked_at(ratios[i]);
    end
  endtask

  // A target between V4 and V5 (or V1 and V2) of the band that its search brackets first. The next
  // band up (or down) is placed with the target inside it, at its far end or just beyond it, and
  // calibration must store that band in the first placement only. The ratio is the highest of band
  // 4, 6 or 2 (the lowest of band 4, 2 or 6), since the search never visits the band above (below)
  // those before them.
  localparam int NEXT_INSIDE = 0, NEXT_FAR_END = 1, NEXT_BEYOND = 2;

  task automatic rescale(input integer band_index, input real factor_fdc, input real factor_ring);
    u_fdc.shape.scale[band_index]  *= factor_fdc;
    u_ring.shape.scale[band_index] *= factor_ring;
  endtask

  task automatic end_of_band(input bit top, input int placement);
    integer     candidates [0:2];
    integer     ratio, first, next, expected;
    logic [4:0] answer, beyond;
    real        target, unit, at, margin;
    real        elapsed;
    first_lock();
    candidates[0] = 4;
    candidates[1] = top ? 6 : 2;
    candidates[2] = top ? 2 : 6;
    ratio = 0;
    for (int i = 0; i < 3 && ratio == 0; i++)
      for (int r = 0; r < 8; r++)
        if (dut.band_table[r] == candidates[i] && (top || ratio == 0)) ratio = r + 8;
    check(ratio != 0, $sformatf("no ratio stored in band %0d, %0d or %0d", candidates[0], candidates[1], candidates[2]));
    if (ratio == 0) return;
    first    = dut.band_table[ratio - 8];
    next     = top ? first + 1 : first - 1;
    expected = placement == NEXT_INSIDE ? next : first;
    target   = ratio * 1e9 / TREF;
    unit     = u_fdc.supply / 0.70;

    // The first band puts the target at 0.43 V (0.27 V), and the next one at 0.32 V (0.38 V), at
    // 0.27 V (0.43 V), or with its V1 1 % above the target (V5 1 % below).
    at = (top ? 0.43 : 0.27) * unit;
    rescale(first, target / u_fdc.frequency(first, at), target / u_ring.frequency(first, at));
    margin = 1.0;
    if (placement == NEXT_INSIDE) begin
      at = (top ? 0.32 : 0.38) * unit;
    end else if (placement == NEXT_FAR_END) begin
      at = (top ? 0.27 : 0.43) * unit;
    end else begin
      at     = u_fdc.level(top ? 0 : 4);
      margin = top ? 1.01 : 0.99;
    end
    rescale(next, margin * target / u_fdc.frequency(next, at), margin * target / u_ring.frequency(next, at));
    answer = u_fdc.answer(3'(first), 3'(ratio - 8));
    check(answer == (top ? 5'b01111 : 5'b00001),
          $sformatf("band %0d reads %b for ratio %0d, %b expected", first, answer, ratio, top ? 5'b01111 : 5'b00001));
    answer = u_fdc.answer(3'(next), 3'(ratio - 8));
    beyond = top ? 5'b00000 : 5'b11111;
    if (placement == NEXT_INSIDE)
      check(answer == (top ? 5'b00011 : 5'b00111), $sformatf("band %0d reads %b for ratio %0d", next, answer, ratio));
    else if (placement == NEXT_FAR_END)
      check(answer == (top ? 5'b00001 : 5'b01111), $sformatf("band %0d reads %b for ratio %0d", next, answer, ratio));
    else
      check(answer == beyond, $sformatf("band %0d reads %b for ratio %0d", next, answer, ratio));
    $display("NOTE %s ratio %0d at the %s of band %0d, band %0d reads %b", name, ratio, top ? "top" : "bottom",
             first, next, answer);

    // calibrate again from reset
    start_up();
    wait_lock(8000, elapsed);
    check(elapsed >= 0, "no lock after the second calibration");
    check(dut.cal_done && dut.cal_fail == 0, $sformatf("cal_fail %b after the second calibration", dut.cal_fail));
    check(dut.band_table[ratio - 8] == expected,
          $sformatf("band %0d stored for ratio %0d, %0d expected", dut.band_table[ratio - 8], ratio, expected));
    check_table();
    retarget(ratio, 1, LOCK_LIMIT_NS);
    #200;
    locked_at(ratio);
    check(band == expected, $sformatf("ratio %0d locked in band %0d, %0d expected", ratio, band, expected));
  endtask

  task automatic case_top_interval();
    end_of_band(1, NEXT_INSIDE);
  endtask

  task automatic case_top_interval_far();
    end_of_band(1, NEXT_FAR_END);
  endtask

  task automatic case_top_interval_kept();
    end_of_band(1, NEXT_BEYOND);
  endtask

  task automatic case_bottom_interval();
    end_of_band(0, NEXT_INSIDE);
  endtask

  task automatic case_bottom_interval_far();
    end_of_band(0, NEXT_FAR_END);
  endtask

  task automatic case_bottom_interval_kept();
    end_of_band(0, NEXT_BEYOND);
  endtask

  // With the replicas 10 % off the main ring, every stored band must still hold its ratio's target
  // between V1 and V5 on the main ring, and every ratio must lock in time from its preset.
  function automatic real lock_level(input logic [2:0] code, input real target);
    real low, high, middle;
    low  = u_ring.vmin;
    high = u_ring.vmax;
    repeat (30) begin
      middle = (low + high) / 2;
      if (u_ring.frequency(code, middle) < target) low = middle;
      else high = middle;
    end
    return (low + high) / 2;
  endfunction

  task automatic replicas_off(input real offset);
    integer used;
    real    target, low, high, level, elapsed;
    check(u_fdc.offset > offset - 1e-6 && u_fdc.offset < offset + 1e-6,
          $sformatf("fdc.offset %.3f, %.3f expected", u_fdc.offset, offset));
    first_lock();
    for (int r = 8; r <= 15; r++) begin
      used   = dut.band_table[r - 8];
      target = r * 1e9 / TREF;
      low    = u_ring.frequency(3'(used), u_fdc.level(0));
      high   = u_ring.frequency(3'(used), u_fdc.level(4));
      level  = lock_level(3'(used), target);
      $display("NOTE %s ratio %0d in band %0d, main ring %.3f to %.3f GHz from V1 to V5, lock at %.3f V", name, r,
               used, low / 1e9, high / 1e9, level);
      check(low <= target && target <= high,
            $sformatf("ratio %0d stored in band %0d, where the main ring runs %.3f to %.3f GHz from V1 to V5 (lock at %.3f V)",
                      r, used, low / 1e9, high / 1e9, level));
    end
    for (int i = 0; i < 8; i++) begin
      retarget(i == 7 ? 8 : 9 + i, 1, LOCK_LIMIT_NS);
      #200;
      locked_at(i == 7 ? 8 : 9 + i);
    end
  endtask

  task automatic case_replicas_fast();
    replicas_off(0.10);
  endtask

  task automatic case_replicas_slow();
    replicas_off(-0.10);
  endtask

  // one full boost in every acquisition, and four times every table entry, saturated at 31
  task automatic case_boost();
    integer started, ratio;
    bit     ok;
    real    elapsed;
    first_lock();
    check(boosts == 1, $sformatf("%0d boosts in the first acquisition, 1 expected", boosts));
    for (int i = 0; i < 8; i++) begin
      ratio  = i == 7 ? 8 : 9 + i;
      started = boosts;
      retarget(ratio, 1, LOCK_LIMIT_NS);
      check(boosts == started + 1, $sformatf("%0d boosts in the retarget to %0d, 1 expected", boosts - started, ratio));
      $display("NOTE %s ratio %0d code %0d, %0d in the boost", name, ratio, table_code(3'(ratio - 8)),
               boosted_code(3'(ratio - 8)));
    end

    // every entry from 1 to 15 held in place of the table's for a cycle in a boost
    write_ctrl(12);
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");
    @(negedge ref_clk);
    check(boost, "no boost in the acquisition");
    forced_code = 4'd1;
    code_forced = 1;
    force dut.code_base = forced_code;
    for (int c = 1; c < 16; c++) begin
      forced_code = 4'(c);
      @(negedge ref_clk);
      check(code == (4 * c > 31 ? 31 : 4 * c), $sformatf("code %0d in the boost for an entry of %0d", code, c));
    end
    release dut.code_base;
    dut.code_base = dut.CODE_TABLE[4 * 4 +: 4];
    code_forced = 0;
    check(boost, "boost ended within 16 cycles");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock at ratio 12 after the forced entries");
    #200;
    locked_at(12);
  endtask

  // an outage during the boost ends it as the loop freezes, and the retarget on return boosts in full
  task automatic case_lor_boost();
    bit     ok;
    integer started;
    real    elapsed, start;
    first_lock();
    write_ctrl(12);
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");
    #40;
    check(boost && code == boosted_code(p), "no boost 10 cycles into the acquisition");
    started = boosts;
    ref_run = 0;
    start = $realtime;
    wait (dut.lor_wdog || $realtime - start > 100);
    #0.001;
    check(dut.lor_wdog && !boost && code == table_code(p),
          $sformatf("boost %0d and code %0d in a frozen loop at ratio 12", boost, code));
    #500;
    check(!boost && code == table_code(p), "boost or boosted code 500 ns into an outage");
    ref_run = 1;
    wait (!dut.lor_seen);
    check(!boost && code == table_code(p), "boost or boosted code as the reference came back");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after an outage during the boost");
    check(boosts == started + 1, $sformatf("%0d boosts after the outage, 1 expected", boosts - started));
    #200;
    locked_at(12);
  endtask

  // a write during the boost ends it on the edge that serves the write, and the new ratio boosts in full
  task automatic case_write_boost();
    bit     ok;
    integer started;
    real    elapsed;
    first_lock();
    write_ctrl(15);
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");
    #40;
    check(boost, "no boost 10 cycles into the acquisition");
    started = boosts;
    write_ctrl(9);
    @(posedge ref_clk);
    #0.001;
    check(dut.state == dut.STOP && !boost && code == table_code(p),
          $sformatf("state %0d, boost %0d, code %0d on the edge that served a write in the boost", dut.state, boost, code));
    wait_lock(2000, elapsed);
    check(elapsed >= 0 && elapsed <= LOCK_LIMIT_NS, $sformatf("ratio 9 after a boost at 15 took %.1f ns", elapsed));
    if (elapsed >= 0) $display("LOCK %s ratio=9 preset=1 ns=%.1f", name, elapsed);
    if (elapsed > lock_worst) lock_worst = elapsed;
    check(boosts == started + 1, $sformatf("%0d boosts after the write, 1 expected", boosts - started));
    #200;
    locked_at(9);
  endtask

  // The ratio is placed at quarter tap t3 of its band with the ring stopped, so the precharge leaves
  // the ring close to its target.
  task automatic accurate_retarget(input integer ratio, output real elapsed);
    bit ok;
    write_ctrl(ratio);
    wait_state(dut.STOP, 100, ok);
    check(ok, $sformatf("no ring stop after the write of ratio %0d", ratio));
    place(ratio, u_pre.tap(4'd3));
    wait_lock(2000, elapsed);
    check(elapsed >= 0 && elapsed <= LOCK_LIMIT_NS, $sformatf("lock at ratio %0d from an accurate preset took %.1f ns", ratio, elapsed));
    if (elapsed >= 0) $display("LOCK %s ratio=%0d preset=1 ns=%.1f", name, ratio, elapsed);
    if (elapsed > lock_worst) lock_worst = elapsed;
  endtask

  // From an accurate preset the loop is clean early, so the boost ends on its clean run, in the
  // first half of its range.
  task automatic case_boost_clean();
    integer ratio;
    real    elapsed;
    first_lock();
    for (int i = 0; i < 8; i++) begin
      ratio = i == 7 ? 8 : 9 + i;
      accurate_retarget(ratio, elapsed);
      $display("NOTE %s ratio %0d boost of %0d cycles from an accurate preset", name, ratio, boost_length);
      check(boost_length <= (dut.BOOST_MIN + dut.BOOST_MAX) / 2,
            $sformatf("boost of %0d cycles at ratio %0d from an accurate preset", boost_length, ratio));
      #200;
      locked_at(ratio);
    end
  endtask

  // a loop that is never clean keeps the boost to BOOST_MAX, then locks once the error goes
  task automatic case_boost_max();
    bit     ok;
    integer ended;
    real    start, elapsed;
    first_lock();
    write_ctrl(12);
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");
    ended = boosts_run;
    ref_lag = 0.070;
    start = $realtime;
    while (boost && $realtime - start < 2 * dut.BOOST_MAX * TREF) #1;
    check(!boost && boosts_run == ended + 1 && boost_length == dut.BOOST_MAX,
          $sformatf("boost of %0d cycles with a 70 ps error throughout, %0d expected", boost_length, dut.BOOST_MAX));
    repeat (8) @(posedge ref_clk);
    ref_lag  = 0;
    ref_base = $realtime;
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after the 70 ps error ended");
    #200;
    locked_at(12);
  endtask

  // One comparison at 70 ps right after BOOST_CLEAN - 1 clean ones: the run starts again, so the boost
  // must go on through the edge that samples that error.
  task automatic case_boost_broken_run();
    bit     ok;
    integer start_edge;
    real    start, elapsed;
    first_lock();
    write_ctrl(12);
    wait_state(dut.STOP, 100, ok);
    check(ok, "no ring stop after the write of ratio 12");
    place(12, u_pre.tap(4'd3));
    wait_state(dut.ACQUIRE, 300, ok);
    check(ok, "no acquisition after a write");
    start = $realtime;
    do begin
      @(posedge ref_clk);
      #0.002;
    end while (!(boost && clean_run == dut.BOOST_CLEAN - 2) && $realtime - start < dut.BOOST_MAX * TREF);
    check(boost && clean_run == dut.BOOST_CLEAN - 2,
          $sformatf("no run of %0d clean comparisons in the boost", dut.BOOST_CLEAN - 2));
    start_edge = boost_edges;
    ref_lag = 0.070;
    @(posedge ref_clk);
    ref_lag = 0;
    @(posedge ref_clk);
    #0.002;
    check(clean_run == 0, $sformatf("the 70 ps comparison read clean, %0d clean in a row", clean_run));
    check(boost && boost_edges == start_edge + 2,
          $sformatf("boost %0d on edge %0d, which sampled an error after %0d clean comparisons", boost, boost_edges,
                    dut.BOOST_CLEAN - 1));
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock after the error in the boost");
    $display("NOTE %s error sampled on edge %0d of the boost, which ended after %0d cycles", name, start_edge + 2, boost_length);
    #200;
    locked_at(12);
  endtask

  // Built with BOOST_CLEAN below BOOST_MIN, a loop that is clean early keeps the boost to BOOST_MIN.
  task automatic case_boost_min();
    real elapsed;
    check(dut.BOOST_CLEAN < dut.BOOST_MIN, "case boost_min needs logic built with BOOST_CLEAN below BOOST_MIN");
    first_lock();
    accurate_retarget(12, elapsed);
    check(boost_length == dut.BOOST_MIN,
          $sformatf("boost of %0d cycles from an accurate preset, %0d expected", boost_length, dut.BOOST_MIN));
    #200;
    locked_at(12);
  endtask

  // relock_en from reset: loss of lock closes the gate and retargets
  task automatic case_lol_relock();
    logic [8:0] value;
    integer     stops, started;
    real        elapsed;
    first_lock();
    read_reg(0, value);
    check(value[5] === 1'b1, $sformatf("CTRL reads %b after reset, relock_en clear", value));
    #400;
    stops   = ring_stops;
    started = boosts;
    @(negedge ref_clk);
    ref_shift = 0.7;
    write_time = $realtime;
    wait (dut.lol || $realtime - write_time > 400);
    check(dut.lol, "a 700 ps phase step did not set lol");
    #1;
    check(!gate, "gate open after loss of lock with relock_en set");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no relock after lol");
    check(ring_stops == stops + 1, $sformatf("%0d ring stops after lol with relock_en set, 1 expected", ring_stops - stops));
    check(boosts == started + 1, $sformatf("%0d boosts in the relock, 1 expected", boosts - started));
    #200;
    locked_at(8);
  endtask

  // relock_en clear: loss of lock leaves the loop and the gate alone until it locks again
  task automatic case_lol_hold();
    integer stops, falls, entries, started;
    real    elapsed;
    first_lock();
    write_ctrl(10, 1, 0);
    #5;
    wait_lock(4000, elapsed);
    check(elapsed >= 0, "no lock at ratio 10 with relock_en clear");
    #400;
    stops   = ring_stops;
    falls   = gate_falls;
    entries = unlocked_entries;
    started = boosts;
    @(negedge ref_clk);
    ref_shift = 0.7;
    write_time = $realtime;
    wait (dut.lol || $realtime - write_time > 400);
    check(dut.lol, "a 700 ps phase step did not set lol");
    wait_lock(2000, elapsed);
    check(elapsed >= 0, "no lock again after lol with relock_en clear");
    check(unlocked_entries == entries + 1, "loss of lock did not pass through the unlocked state");
    check(ring_stops == stops && gate_falls == falls, "ring stopped or gate closed after lol with relock_en clear");
    check(boosts == started, "boost on a loop that was not restarted");
    #200;
    locked_at(10);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "retarget";
    if (name == "retarget") case_retarget();
    else if (name == "preset_off") case_preset_off();
    else if (name == "out_of_range") case_out_of_range();
    else if (name == "narrow") case_narrow();
    else if (name == "write_busy") case_write_busy();
    else if (name == "write_calibration") case_write_calibration();
    else if (name == "lor_calibration") case_lor_calibration();
    else if (name == "lor_convert") case_lor_convert();
    else if (name == "lor_precharge") case_lor_precharge();
    else if (name == "lor_midlock") case_lor_midlock();
    else if (name == "lor_locked") case_lor_locked();
    else if (name == "lor_aligned") case_lor_aligned();
    else if (name == "hole") case_hole();
    else if (name == "hole_stuck") case_hole_stuck();
    else if (name == "drift") case_drift();
    else if (name == "no_lock") case_no_lock();
    else if (name == "lol") case_lol();
    else if (name == "spread") case_spread();
    else if (name == "refused_calibration") case_refused_calibration();
    else if (name == "refused_frozen") case_refused_frozen();
    else if (name == "lor_random") case_lor_random();
    else if (name == "steady_error") case_steady_error();
    else if (name == "lol_relock") case_lol_relock();
    else if (name == "lol_hold") case_lol_hold();
    else if (name == "boost") case_boost();
    else if (name == "lor_boost") case_lor_boost();
    else if (name == "write_boost") case_write_boost();
    else if (name == "boost_clean") case_boost_clean();
    else if (name == "boost_max") case_boost_max();
    else if (name == "boost_min") case_boost_min();
    else if (name == "boost_broken_run") case_boost_broken_run();
    else if (name == "replicas_fast") case_replicas_fast();
    else if (name == "replicas_slow") case_replicas_slow();
    else if (name == "fine_tap") case_fine_tap();
    else if (name == "lor_fine") case_lor_fine();
    else if (name == "write_fine") case_write_fine();
    else if (name == "top_interval") case_top_interval();
    else if (name == "top_interval_kept") case_top_interval_kept();
    else if (name == "top_interval_far") case_top_interval_far();
    else if (name == "bottom_interval_far") case_bottom_interval_far();
    else if (name == "bottom_interval") case_bottom_interval();
    else if (name == "bottom_interval_kept") case_bottom_interval_kept();
    else check(0, "unknown case");
    if (boosts_run > 0)
      $display("NOTE %s %0d boosts ended on the loop, after %0d to %0d reference cycles", name, boosts_run, boost_shortest,
               boost_longest);
    $display("RESULT %s checks=%0d failures=%0d lock_worst_ns=%.1f", name, checks, failures, lock_worst);
    $finish;
  end

  // a hung case is a failure, never a pass
  initial begin
    #400000;
    check(0, "case did not finish");
    $display("RESULT %s checks=%0d failures=%0d lock_worst_ns=%.1f", name, checks, failures, lock_worst);
    $finish;
  end
endmodule
