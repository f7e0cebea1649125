// Reset test: every output of pll_ctrl known during and after reset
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
  logic [3:0] code, sel;
  logic       bias_en, pfd_en, ring_en, fdc_en, pre_go, div_rst, gate, rstb;

  pll_ctrl dut (
    .ref_clk, .wdog_clk, .rst_n, .reg_sel, .reg_wr, .reg_rd, .reg_wdata, .reg_rdata,
    .win, .win2, .q, .done, .band, .code, .p, .sel, .bias_en, .pfd_en, .ring_en, .fdc_en,
    .pre_go, .div_rst, .gate, .rstb
  );

  bit running = 0;
  always #2.0  if (running) ref_clk = ~ref_clk;
  always #1.03 if (running) wdog_clk = ~wdog_clk;

  // each output bit is counted once, however often it is unknown
  localparam int WIDTH = 31;
  logic [WIDTH-1:0] seen_unknown = '0;
  string names [WIDTH];

  initial begin
    for (int i = 0; i < 9; i++) names[i] = $sformatf("reg_rdata[%0d]", i);
    for (int i = 0; i < 3; i++) names[9 + i] = $sformatf("band[%0d]", i);
    for (int i = 0; i < 4; i++) names[12 + i] = $sformatf("code[%0d]", i);
    for (int i = 0; i < 3; i++) names[16 + i] = $sformatf("p[%0d]", i);
    for (int i = 0; i < 4; i++) names[19 + i] = $sformatf("sel[%0d]", i);
    names[23] = "bias_en";
    names[24] = "pfd_en";
    names[25] = "ring_en";
    names[26] = "fdc_en";
    names[27] = "pre_go";
    names[28] = "div_rst";
    names[29] = "gate";
    names[30] = "rstb";
  end

  task automatic sample(input string when);
    logic [WIDTH-1:0] outputs;
    outputs = {rstb, gate, div_rst, pre_go, fdc_en, pfd_en, ring_en, bias_en, sel, p, code, band, reg_rdata};
    for (int i = 0; i < WIDTH; i++)
      if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen_unknown[i]) begin
        seen_unknown[i] = 1;
        $display("UNKNOWN %s %s", names[i], when);
      end
  endtask

  initial begin
    // power-up: reset asserted, no clocks, inputs unknown
    #0.5;
    rst_n = 0;
    #1;
    sample("in reset before any clock");

    // reset held with both clocks running
    running = 1;
    repeat (10) @(posedge ref_clk);
    #0.5;
    sample("in reset with clocks");

    // inputs driven, reset released
    reg_sel = 0;
    reg_wr = 0;
    reg_rd = 0;
    reg_wdata = 0;
    win = 0;
    win2 = 0;
    done = 0;
    q = 0;
    @(negedge ref_clk);
    rst_n = 1;
    repeat (64) begin
      @(negedge ref_clk);
      sample("after reset");
    end
    $display("RESET unknown_outputs=%0d", $countones(seen_unknown));
    $finish;
  end
endmodule
