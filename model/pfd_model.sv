// Tri-state PFD with the lock windows W and 2W
`timescale 1ns/1fs

module pfd_model #(
  parameter real W_NS     = 0.050,
  parameter real RESET_NS = 0.040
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

  real  window, window2, reset_delay;
  real  up_rise, dn_rise, gap;
  logic clean, clean2;

  initial begin
    window      = lookup("pfd.w_ns", W_NS);
    window2     = lookup("pfd.w2_ns", 2 * window);
    reset_delay = lookup("pfd.reset_ns", RESET_NS);
    up = 0;
    dn = 0;
    win = 1;
    win2 = 1;
    clean = 0;
    clean2 = 0;
    up_rise = 0;
    dn_rise = 0;
    gap = 0;
  end

  // detector flip-flops, each remembering when it rose
  always @(posedge ref_clk)
    if (en && !up) begin
      up_rise = $realtime;
      up = 1;
    end

  always @(posedge fb)
    if (en && !dn) begin
      dn_rise = $realtime;
      dn = 1;
    end

  always @(negedge en) begin
    up = 0;
    dn = 0;
  end

  // The samplers read the window line as the reset starts. While ref is low they are preset to an
  // error, so a reset that starts then, or none at all, leaves the cycle flagged.
  always @(posedge up or posedge dn)
    if (up && dn) begin
      gap = dn_rise - up_rise;
      if (ref_clk) begin
        if (gap <= window && gap >= -window) clean = 1;
        if (gap <= window2 && gap >= -window2) clean2 = 1;
      end
      #(reset_delay);
      up = 0;
      dn = 0;
    end

  // flags retimed on the falling edge of ref and held for a period, an error while disabled
  always @(negedge ref_clk) begin
    win    = !(en && clean);
    win2   = !(en && clean2);
    clean  = 0;
    clean2 = 0;
  end

  always @(negedge en)
    if (!ref_clk) begin
      win  = 1;
      win2 = 1;
    end
endmodule
