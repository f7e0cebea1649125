// Divider by N = 8 + p
`timescale 1ns/1fs

module div_model (
  input  logic       ck,
  input  logic [2:0] p,
  input  logic       rst,
  output logic       fb
);
  logic [3:0] count;
  logic [3:0] ratio;

  assign ratio = 4'd8 + 4'(p);

  always @(posedge ck or posedge rst)
    if (rst) begin
      count <= 0;
      fb    <= 0;
    end else if (count == ratio - 1) begin
      count <= 0;
      fb    <= 1;
    end else begin
      count <= count + 1;
      if (count + 1 == ratio >> 1) fb <= 0;
    end
endmodule
