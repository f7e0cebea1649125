// Flash converter: five replicas at V1..V5, or at the midpoints m12..m45 and V5, against N x fref
`timescale 1ns/1fs

module fdc_model #(
  parameter real F0_LOW     = 1.704e9,
  parameter real BAND_RATIO = 1.156,
  parameter real K          = 1.0,
  parameter real VMID       = 0.35,
  parameter real VDD        = 0.70,
  parameter real FREF       = 250.0e6,
  parameter real CONV_NS    = 24.0
) (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       fine,
  input  logic [2:0] band,
  input  logic [2:0] p,
  output logic [4:0] q
);
  import model_file::*;

  // the replicas follow the main ring's curve (ring.* keys), off by fdc.offset
  real    offset, supply, fref, conversion;
  integer serial;

  ring_curve #(.F0_LOW(F0_LOW), .BAND_RATIO(BAND_RATIO), .K(K), .VMID(VMID)) shape ();

  initial begin
    offset     = lookup("fdc.offset", 0.0);
    supply     = lookup("vdd", VDD);
    fref       = lookup("fref", FREF);
    conversion = lookup("fdc.conv_ns", CONV_NS);
    serial     = 0;
    q          = 0;
  end

  // ladder level of replica k (0 to 4): V(k+1), or with fine the midpoint above it, but V5 stays
  function automatic real level(int index, logic midpoints = 1'b0);
    if (midpoints && index < 4) return supply * (0.275 + 0.05 * index) / 0.70;
    return supply * (0.25 + 0.05 * index) / 0.70;
  endfunction

  function automatic real frequency(logic [2:0] code, real control);
    return (1 + offset) * shape.at(code, control);
  endfunction

  // q_k is 1 when replica k runs slower than the target. The decisions are exact: the converter's
  // decision error, from its integrators and comparators (bench preset), only moves the preset
  // within the preset row's 10 %, and the lock-time sweep already starts the ring 10 % off.
  function automatic logic [4:0] answer(logic [2:0] code, logic [2:0] ratio, logic midpoints = 1'b0);
    logic [4:0] result;
    for (int i = 0; i < 5; i++)
      result[i] = frequency(code, level(i, midpoints)) < (8 + ratio) * fref;
    return result;
  endfunction

  // An aborted conversion leaves the last answer. Each conversion waits in its own thread, so that
  // one started while an aborted one still waits is not missed.
  task automatic convert(integer mine);
    #(conversion);
    if (en && mine == serial) q = answer(band, p, fine);
  endtask

  always @(posedge en) begin
    serial = serial + 1;
    fork
      convert(serial);
    join_none
  end

  always @(negedge en) serial = serial + 1;
endmodule
