// Retarget sweep of pll_ctrl on the fitted real-number models, timed from the write to the lock flag
`timescale 1ns/1fs

module lock_tb;
  import model_file::*;

  localparam real TREF = 4.0;
  localparam real LIMIT_NS = 4000.0;
  localparam real HOLD_NS = 200.0;
  // the second write lands in the fine conversion of the first
  localparam real ABANDON_NS = 60.0;

  logic ref_clk = 0;
  always #(TREF / 2) ref_clk = ~ref_clk;

  // logic and models
  logic       rst_n = 0;
  logic [1:0] reg_sel = 0;
  logic       reg_wr = 0, reg_rd = 0;
  logic [7:0] reg_wdata = 0;
  logic [8:0] reg_rdata;
  logic       win, win2, done, up, dn, wdog_clk, fb;
  logic [4:0] q;
  logic [2:0] band, p;
  logic [4:0] code;
  logic [3:0] sel;
  logic       boost;
  logic       bias_en, pfd_en, ring_en, fdc_en, fdc_fine, pre_go, div_rst, gate, rstb;
  logic       p0, p2, p4, p6, ck0, ck90, ck180, ck270;
  real        vctl, vz, i_vz, i_vctl, freq;

  pll_ctrl dut (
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

  integer failures = 0, retargets = 0;
  real    write_time = 0;
  integer tap = 0;
  real    start_error = 0;
  logic   scan = 0;
  logic   preset = 1;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.3f ns: %s", $realtime, what);
  endtask

  always @(posedge pre_go) tap = sel;

  // the ring's frequency error against the ratio as it starts
  always @(posedge ring_en) begin
    #0;
    start_error = u_ring.frequency(band, vctl) / ((8 + p) * 1e9 / TREF) - 1;
  end

  task automatic write_ctrl(input integer ratio);
    @(negedge ref_clk);
    reg_sel   = 0;
    reg_wdata = {2'b0, 1'b1, preset, 4'(ratio)};
    reg_wr    = 1;
    write_time = $realtime;
    @(negedge ref_clk);
    reg_wr = 0;
  endtask

  // time from the last write to the rise of the lock flag, or -1
  task automatic wait_lock(output real elapsed);
    elapsed = -1;
    fork
      begin
        @(posedge dut.lock);
        elapsed = $realtime - write_time;
      end
      #(LIMIT_NS);
    join_any
    disable fork;
  endtask

  // the ring's start after a write, or a failure
  task automatic wait_start(input string what);
    logic started;
    started = 0;
    fork
      begin
        @(posedge ring_en);
        #1;
        started = 1;
      end
      #(LIMIT_NS);
    join_any
    disable fork;
    if (!started) fail($sformatf("the ring never starts %s", what));
  endtask

  // the loop must hold lock, at the written ratio, until the next write
  task automatic hold(input integer ratio);
    real target;
    #(HOLD_NS);
    target = ratio * 1e9 / TREF;
    if (!dut.lock || dut.lol || dut.timeout)
      fail($sformatf("ratio %0d: lock %0d, lol %0d, timeout %0d %.0f ns after lock", ratio, dut.lock, dut.lol,
                     dut.timeout, HOLD_NS));
    if (freq < 0.995 * target || freq > 1.005 * target)
      fail($sformatf("ratio %0d: ring at %.4f GHz", ratio, freq / 1e9));
  endtask

  // With +scan a retarget ends as the ring starts, which is all that a search of the replicas'
  // offset needs.
  task automatic retarget(input integer from, input integer ratio);
    real elapsed;
    write_ctrl(ratio);
    if (scan) begin
      wait_start($sformatf("from %0d to %0d", from, ratio));
      retargets++;
      $display("START from=%0d to=%0d start=%.6f band=%0d tap=%0d", from, ratio, start_error, band, tap);
      return;
    end
    wait_lock(elapsed);
    retargets++;
    if (elapsed < 0) fail($sformatf("no lock from %0d to %0d", from, ratio));
    else $display("LOCK from=%0d to=%0d ns=%.3f band=%0d tap=%0d start=%.6f", from, ratio, elapsed, band, tap,
                  start_error);
    hold(ratio);
  endtask

  initial begin : sweep
    string  path;
    integer fd, count, ratio, last;
    real    elapsed;
    if (!$value$plusargs("sequence=%s", path))
      $fatal(1, "lock_tb: no +sequence file");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "lock_tb: cannot open %s", path);
    scan = $test$plusargs("scan");
    preset = !$test$plusargs("nopreset");

    // start-up: calibration, then the ratio in CTRL after reset, 8
    #20;
    rst_n = 1;
    if (scan) begin
      wait_start("after start-up");
    end else begin
      wait_lock(elapsed);
      if (elapsed < 0) fail("no lock after start-up");
      else $display("STARTUP ns=%.3f", elapsed);
      hold(8);
    end

    count = $fscanf(fd, "%d\n", last);
    if (count != 1 || last != 8) $fatal(1, "lock_tb: the sequence must start at ratio 8");
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d\n", ratio);
      if (count != 1 || ratio < 8 || ratio > 15) $fatal(1, "lock_tb: unreadable ratio in %s", path);
      retarget(last, ratio);
      last = ratio;
    end
    $fclose(fd);

    // With +nopreset no retarget converts, so there is no fine conversion to abandon.
    if (!preset) begin
      $display("RESULT retargets=%0d failures=%0d", retargets, failures);
      $finish;
    end

    // a retarget abandoned by a second write, timed from the second
    write_ctrl(15);
    #(ABANDON_NS - ($realtime - write_time));
    if (!fdc_fine) fail("the abandoned retarget was not in its fine conversion");
    write_ctrl(9);
    if (scan) begin
      wait_start("after the abandoned retarget");
      retargets++;
      $display("START from=%0d via=15 to=9 start=%.6f band=%0d tap=%0d", last, start_error, band, tap);
      $display("RESULT retargets=%0d failures=%0d", retargets, failures);
      $finish;
    end
    wait_lock(elapsed);
    retargets++;
    if (elapsed < 0) fail("no lock after the abandoned retarget");
    else $display("ABANDON from=%0d via=15 to=9 ns=%.3f band=%0d tap=%0d start=%.6f", last, elapsed, band, tap,
                  start_error);
    hold(9);

    $display("RESULT retargets=%0d failures=%0d", retargets, failures);
    $finish;
  end
endmodule
