// Flash converter: five replicas at V1..V5 against N x fref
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
  input  logic [2:0] band,
  input  logic [2:0] p,
  output logic [4:0] q
);
  import model_file::*;

  real    f0 [0:7];
  real    k, vmid, supply, fref, conversion;
  integer serial;

  initial begin
    for (int b = 0; b < 8; b++)
      f0[b] = lookup($sformatf("fdc.f0_%0d", b), F0_LOW * BAND_RATIO ** b);
    k          = lookup("fdc.k", K);
    vmid       = lookup("fdc.vmid", VMID);
    supply     = lookup("vdd", VDD);
    fref       = lookup("fref", FREF);
    conversion = lookup("fdc.conv_ns", CONV_NS);
    serial     = 0;
    q          = 0;
  end

  // ladder level k (0 to 4) is vdd x (0.25 + 0.05 k) / 0.70
  function automatic real level(int index);
    return supply * (0.25 + 0.05 * index) / 0.70;
  endfunction

  // q_k is 1 when replica k runs slower than the target
  function automatic logic [4:0] answer(logic [2:0] code, logic [2:0] ratio);
    logic [4:0] result;
    for (int i = 0; i < 5; i++)
      result[i] = f0[code] * (1 + k * (level(i) - vmid)) < (8 + ratio) * fref;
    return result;
  endfunction

  // an aborted conversion leaves the last answer
  always @(posedge en) begin : convert
    integer mine;
    serial = serial + 1;
    mine = serial;
    #(conversion);
    if (en && mine == serial) q = answer(band, p);
  end

  always @(negedge en) serial = serial + 1;
endmodule
