// Divider by N = 8 + p, first feedback edge on ring edge N + first_extra after the reset is released
`timescale 1ns/1fs

module div_model #(
  parameter real DELAY_NS    = 0.0,
  parameter int  FIRST_EXTRA = 0
) (
  input  logic       ck,
  input  logic [2:0] p,
  input  logic       rst,
  output logic       fb
);
  import model_file::*;

  logic [3:0] count;
  logic [3:0] ratio;
  logic       out;
  real        delay;
  integer     extra, skip;

  initial begin
    delay = lookup("div.delay_ns", DELAY_NS);
    extra = int'(lookup("div.first_extra", FIRST_EXTRA));
    count = 0;
    skip  = 0;
    out   = 0;
  end

  assign ratio = 4'd8 + 4'(p);

  always @(posedge ck or posedge rst)
    if (rst) begin
      count <= extra < 0 ? 4'(-extra) : 4'd0;
      skip  <= extra > 0 ? extra : 0;
      out   <= 0;
    end else if (skip > 0) begin
      skip <= skip - 1;
    end else if (count == ratio - 1) begin
      count <= 0;
      out   <= 1;
    end else begin
      count <= count + 1;
      if (count + 1 == ratio >> 1) out <= 0;
    end

  // clock to output
  always @(out) fb <= #(delay) out;
endmodule
