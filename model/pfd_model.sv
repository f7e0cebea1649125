// Tri-state PFD with the lock windows W and 2W
`timescale 1ns/1fs

module pfd_model #(
  parameter real W_NS     = 0.050,
  parameter real RESET_NS = 0.040,
  parameter real HOLD_NS  = 0.010
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic win,
  output logic win2
);
  import model_file::*;

  real    window, reset_delay;
  real    single_start;
  integer single_count;

  initial begin
    window      = lookup("pfd.w_ns", W_NS);
    reset_delay = lookup("pfd.reset_ns", RESET_NS);
    up = 0;
    dn = 0;
    win = 0;
    win2 = 0;
    single_count = 0;
    single_start = 0;
  end

  always @(posedge ref_clk) if (en) up = 1;
  always @(posedge fb)      if (en) dn = 1;
  always @(negedge en) begin
    up = 0;
    dn = 0;
  end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(reset_delay);
      up = 0;
      dn = 0;
    end

  // time the gap between the two edges from the first one
  always @(posedge up or posedge dn)
    if (up ^ dn) begin : watch
      integer mine;
      single_count = single_count + 1;
      mine = single_count;
      single_start = $realtime;
      #(window);
      if (mine == single_count && (up ^ dn)) win = 1;
      #(window);
      if (mine == single_count && (up ^ dn)) win2 = 1;
    end

  // flags hold until just after the logic samples them, unless one pump pulse is still long
  always @(posedge ref_clk) begin
    #(HOLD_NS);
    if (!((up ^ dn) && $realtime - single_start > window)) win = 0;
    if (!((up ^ dn) && $realtime - single_start > 2 * window)) win2 = 0;
  end
endmodule
