// Precharge: ratioed currents move vz and vctl together to the chosen tap
`timescale 1ns/1fs

module pre_model #(
  parameter real CURRENT = 94.0e-6,
  parameter real C1      = 20.0e-12,
  parameter real C2      = 1.25e-12,
  parameter real VDD     = 0.70,
  parameter real POLL_NS = 0.05
) (
  input  logic       go,
  input  logic [3:0] sel,
  input  real        vz,
  output real        i_vz,
  output real        i_vctl,
  output logic       done
);
  import model_file::*;

  // current and overshoot past the tap, each for a rising and a falling vz
  real current_up, current_down, over_up, over_down, share, supply;

  initial begin
    current_up   = lookup("pre.i_up", CURRENT);
    current_down = lookup("pre.i_down", CURRENT);
    over_up      = lookup("pre.over_up", 0.0);
    over_down    = lookup("pre.over_down", 0.0);
    share        = C1 / (C1 + C2);
    supply       = lookup("vdd", VDD);
    i_vz         = 0;
    i_vctl       = 0;
    done         = 0;
  end

  // ladder taps: quarter taps t0..t7, then V1, V5 and vdd/2
  function automatic real tap(logic [3:0] code);
    if (code <= 7) return supply * (0.2625 + 0.025 * code) / 0.70;
    if (code == 8) return supply * 0.25 / 0.70;
    if (code == 9) return supply * 0.45 / 0.70;
    return supply / 2;
  endfunction

  always @(posedge go) begin : drive
    real goal, sign, current;
    goal    = tap(sel);
    sign    = goal > vz ? 1.0 : -1.0;
    goal    = goal + (sign > 0 ? over_up : -over_down);
    current = sign > 0 ? current_up : current_down;
    i_vz   = sign * current * share;
    i_vctl = sign * current * (1 - share);
    while (go && sign * (goal - vz) > 0) #(POLL_NS);
    i_vz   = 0;
    i_vctl = 0;
    if (go) done = 1;
  end

  always @(negedge go) begin
    i_vz   = 0;
    i_vctl = 0;
    done   = 0;
  end
endmodule
