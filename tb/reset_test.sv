// Reset test: every output and flip-flop of pll_ctrl known during and after reset
`timescale 1ns/1fs

module reset_test;
  logic       ref_clk = 0, wdog_clk = 0, rst_n = 'x;
  logic [1:0] reg_sel = 'x;
  logic       reg_wr = 'x, reg_rd = 'x;
  logic [7:0] reg_wdata = 'x;
  logic       win = 'x, win2 = 'x, done = 'x;
  logic [4:0] q = 'x;
  logic [8:0] reg_rdata;
  logic [2:0] band, p;
  logic [4:0] code;
  logic [3:0] sel;
  logic       boost;
  logic       bias_en, pfd_en, ring_en, fdc_en, fdc_fine, pre_go, div_rst, gate, rstb;

  pll_ctrl dut (
    .ref_clk, .wdog_clk, .rst_n, .reg_sel, .reg_wr, .reg_rd, .reg_wdata, .reg_rdata,
    .win, .win2, .q, .done, .band, .code, .boost, .p, .sel, .bias_en, .pfd_en, .ring_en, .fdc_en,
    .fdc_fine, .pre_go, .div_rst, .gate, .rstb
  );

  bit ref_running = 0, wdog_running = 0;
  always #2.0  if (ref_running) ref_clk = ~ref_clk;
  always #1.03 if (wdog_running) wdog_clk = ~wdog_clk;

  // each bit is reported and counted once, however often it is unknown
  string unknown [$];

  function automatic bit listed(input string key);
    foreach (unknown[i])
      if (unknown[i] == key) return 1;
    return 0;
  endfunction

  task automatic look(input string name, input int width, input logic [63:0] value, input string when);
    string key;
    for (int i = 0; i < width; i++) begin
      key = $sformatf("%s[%0d]", name, i);
      if ((value[i] === 1'bx || value[i] === 1'bz) && !listed(key)) begin
        unknown.push_back(key);
        $display("UNKNOWN %s %s", key, when);
      end
    end
  endtask

  task automatic outputs(input string when);
    look("reg_rdata", 9, reg_rdata, when);
    look("band", 3, band, when);
    look("code", 5, code, when);
    look("boost", 1, boost, when);
    look("p", 3, p, when);
    look("sel", 4, sel, when);
    look("bias_en", 1, bias_en, when);
    look("pfd_en", 1, pfd_en, when);
    look("ring_en", 1, ring_en, when);
    look("fdc_en", 1, fdc_en, when);
    look("fdc_fine", 1, fdc_fine, when);
    look("pre_go", 1, pre_go, when);
    look("div_rst", 1, div_rst, when);
    look("gate", 1, gate, when);
    look("rstb", 1, rstb, when);
  endtask

  // flip-flops that no port shows directly, by clock domain
  task automatic reference_registers(input string when);
    look("ref_rst_sync", 2, dut.ref_rst_sync, when);
    look("ref_half", 1, dut.ref_half, when);
    look("lor_sync", 2, dut.lor_sync, when);
    look("lor_early", 1, dut.lor_early, when);
    look("done_sync", 2, dut.done_sync, when);
    look("state", 4, dut.state, when);
    look("timer", 10, dut.timer, when);
    look("ctrl_ratio", 4, dut.ctrl_ratio, when);
    look("code_base", 4, dut.code_base, when);
    look("ctrl_preset", 1, dut.ctrl_preset, when);
    look("ctrl_relock", 1, dut.ctrl_relock, when);
    look("pend_valid", 1, dut.pend_valid, when);
    look("pend_data", 6, dut.pend_data, when);
    look("target", 3, dut.target, when);
    look("band_table", 24, dut.band_table, when);
    look("cal_fail", 8, dut.cal_fail, when);
    look("cal_done", 1, dut.cal_done, when);
    look("sweep", 1, dut.sweep, when);
    look("search_index", 3, dut.search_index, when);
    look("search_low", 4, dut.search_low, when);
    look("search_top", 4, dut.search_top, when);
    look("probe_dir", 2, dut.probe_dir, when);
    look("steps", 2, dut.steps, when);
    look("last_dir", 2, dut.last_dir, when);
    look("retried", 1, dut.retried, when);
    look("clean_count", 5, dut.clean_count, when);
    look("error_count", 3, dut.error_count, when);
    look("q_sample", 5, dut.q_sample, when);
    look("bracket", 2, dut.bracket, when);
    look("lock", 1, dut.lock, when);
    look("lol", 1, dut.lol, when);
    look("lor_flag", 1, dut.lor_flag, when);
    look("range_err", 1, dut.range_err, when);
    look("timeout", 1, dut.timeout, when);
    look("busy", 1, dut.busy, when);
    look("gate_reg", 1, dut.gate_reg, when);
    look("pfd_reg", 1, dut.pfd_reg, when);
    look("fdc_reg", 1, dut.fdc_reg, when);
    look("pre_reg", 1, dut.pre_reg, when);
    look("boost_reg", 1, dut.boost_reg, when);
  endtask

  task automatic watchdog_registers(input string when);
    look("wdog_rst_sync", 2, dut.wdog_rst_sync, when);
    look("half_sync", 3, dut.half_sync, when);
    look("idle_count", 4, dut.idle_count, when);
    look("return_count", 4, dut.return_count, when);
    look("lor_wdog", 1, dut.lor_wdog, when);
  endtask

  task automatic everything(input string when);
    outputs(when);
    reference_registers(when);
    watchdog_registers(when);
  endtask

  // after release: each domain on its own clock, outputs on both
  bit    released = 0;
  string phase = "after reset";

  always @(negedge ref_clk)
    if (released) begin
      outputs(phase);
      reference_registers(phase);
    end

  always @(wdog_clk)
    if (released) begin
      #0.1;
      outputs(phase);
      watchdog_registers(phase);
    end

  // the acquisition must boost, so that the boosted code is sampled too
  bit boosted = 0;
  always @(posedge boost) boosted = 1;

  // CTRL, STATUS and CAL read in turn on every reference cycle
  always @(negedge ref_clk)
    if (released) reg_sel = reg_sel == 2'd2 ? 2'd0 : reg_sel + 2'd1;

  initial begin
    // power-up: reset asserted, no clocks, inputs unknown
    #0.5;
    rst_n = 0;
    #1;
    everything("in reset before any clock");

    // reset held with both clocks running
    ref_running  = 1;
    wdog_running = 1;
    repeat (10) @(posedge ref_clk);
    #0.5;
    everything("in reset with clocks");

    // Inputs driven and reset released. The converter brackets every ratio between V4 and V5 in
    // every band, so each search also converts in the next band up, and the PFD reports no error.
    // The logic calibrates, acquires ratio 8 and locks.
    reg_sel = 0;
    reg_wr = 0;
    reg_rd = 1;
    reg_wdata = 0;
    win = 0;
    win2 = 0;
    done = 0;
    q = 5'b01111;
    @(negedge ref_clk);
    rst_n = 1;
    released = 1;
    repeat (400) @(negedge ref_clk);
    if (dut.lock !== 1'b1) $display("RESET FAIL no lock 400 cycles after reset, so the sequence was not covered");
    if (!boosted) $display("RESET FAIL no boost before lock, so the boosted code was not covered");
    everything("in lock");

    // a reference outage, seen on the watchdog clock alone, and the retarget after it
    phase = "in a reference outage";
    ref_running = 0;
    #200;
    phase = "after the outage";
    ref_running = 1;
    repeat (200) @(negedge ref_clk);
    everything(phase);

    $display("RESET unknown_outputs=%0d", unknown.size());
    $finish;
  end
endmodule
