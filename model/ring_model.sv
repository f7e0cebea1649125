// Main ring: band and vctl to frequency, four phases
`timescale 1ns/1fs

module ring_model #(
  parameter real F0_LOW     = 1.704e9,
  parameter real BAND_RATIO = 1.156,
  parameter real K          = 1.0,
  parameter real VMID       = 0.35,
  parameter real VMIN       = 0.10,
  parameter real VMAX       = 0.60,
  parameter logic [7:0] BANDS = 8'hFF
) (
  input  real        vctl,
  input  logic       en,
  input  logic [2:0] band,
  output logic       p0,
  output logic       p2,
  output logic       p4,
  output logic       p6,
  output real        freq
);
  import model_file::*;

  real vmin, vmax;

  ring_curve #(.F0_LOW(F0_LOW), .BAND_RATIO(BAND_RATIO), .K(K), .VMID(VMID), .BANDS(BANDS)) shape ();

  initial begin
    vmin = lookup("ring.vmin", VMIN);
    vmax = lookup("ring.vmax", VMAX);
    p0 = 0;
    p2 = 0;
    freq = 0;
  end

  // held inside the ring's own control range
  function automatic real frequency(logic [2:0] code, real control);
    real held;
    held = control < vmin ? vmin : control > vmax ? vmax : control;
    return shape.at(code, held);
  endfunction

  // a stopped ring finishes its half cycle, so no runt comes out
  always begin
    if (en !== 1'b1) begin
      p0 = 0;
      freq = 0;
      wait (en === 1'b1);
    end
    freq = frequency(band, vctl);
    #(0.5e9 / freq);
    if (en === 1'b1) p0 = ~p0;
  end

  always @(p0) p2 <= #(freq > 0 ? 0.25e9 / freq : 0.0) p0;
  assign p4 = ~p0;
  assign p6 = ~p2;
endmodule
