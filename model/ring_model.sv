// Main ring: band and vctl to frequency, four phases
`timescale 1ns/1fs

module ring_model #(
  parameter real F0_LOW     = 1.704e9,
  parameter real BAND_RATIO = 1.156,
  parameter real K          = 1.0,
  parameter real VMID       = 0.35,
  parameter real VMIN       = 0.10,
  parameter real VMAX       = 0.60,
  parameter string PREFIX   = "ring"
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

  // f = f0[band] * (1 + k (vctl - vmid)), held inside the ring's own control range
  real f0 [0:7];
  real k, vmid, vmin, vmax;

  initial begin
    for (int b = 0; b < 8; b++)
      f0[b] = lookup($sformatf("%s.f0_%0d", PREFIX, b), F0_LOW * BAND_RATIO ** b);
    k    = lookup({PREFIX, ".k"}, K);
    vmid = lookup({PREFIX, ".vmid"}, VMID);
    vmin = lookup({PREFIX, ".vmin"}, VMIN);
    vmax = lookup({PREFIX, ".vmax"}, VMAX);
    p0 = 0;
    p2 = 0;
    freq = 0;
  end

  function automatic real frequency(logic [2:0] code, real control);
    real held;
    held = control < vmin ? vmin : control > vmax ? vmax : control;
    return f0[code] * (1 + k * (held - vmid));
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
