// Output gates, each applied while its own phase is low
`timescale 1ns/1fs

module obuf_model (
  input  logic p0,
  input  logic p2,
  input  logic p4,
  input  logic p6,
  input  logic gate,
  input  logic rstb,
  output logic ck0,
  output logic ck90,
  output logic ck180,
  output logic ck270
);
  logic [3:0] open;

  always @(negedge p0 or negedge rstb) open[0] <= !rstb ? 1'b0 : gate;
  always @(negedge p2 or negedge rstb) open[1] <= !rstb ? 1'b0 : gate;
  always @(negedge p4 or negedge rstb) open[2] <= !rstb ? 1'b0 : gate;
  always @(negedge p6 or negedge rstb) open[3] <= !rstb ? 1'b0 : gate;

  assign ck0   = p0 & open[0];
  assign ck90  = p2 & open[1];
  assign ck180 = p4 & open[2];
  assign ck270 = p6 & open[3];
endmodule
