// Phase step of the real-number loop: ring, divider, PFD and filter with no logic
`timescale 1ns/1fs

module step_tb;
  import model_file::*;

  // taken from plusargs: band, ratio, pump code, first edge error (ns) and reference cycles
  integer band_in_use, ratio, pump_code, cycles;
  real    first_error, period, first_ref, start;

  logic       ref_clk = 0, ring_en = 0;
  logic [2:0] band, p;
  logic [4:0] code;
  logic       up, dn, win, win2, fb, p0, p2, p4, p6;
  real        vctl, vz, freq;

  pfd_model   u_pfd (.ref_clk, .fb, .en(1'b1), .up, .dn, .win, .win2);
  cp_lf_model u_cp (.up, .dn, .code, .boost(1'b0), .en(1'b1), .pre_vz(0.0), .pre_vctl(0.0), .vctl, .vz);
  ring_model  u_ring (.vctl, .en(ring_en), .band, .p0, .p2, .p4, .p6, .freq);
  div_model   u_div (.ck(p0), .p, .rst(!ring_en), .fb);

  initial begin
    if (!$value$plusargs("band=%d", band_in_use) || !$value$plusargs("ratio=%d", ratio) ||
        !$value$plusargs("code=%d", pump_code) || !$value$plusargs("cycles=%d", cycles) ||
        !$value$plusargs("first_error_ns=%f", first_error))
      $fatal(1, "step_tb: band, ratio, code, cycles and first_error_ns are all needed");
    band   = 3'(band_in_use);
    p      = 3'(ratio - 8);
    code   = 5'(pump_code);
    period = 1e9 / lookup("fref", 250e6);

    // The ring's first rising edge comes half a period after its start and the divider's first
    // edge on its Nth, so the start is set back from the wanted first feedback edge by that much.
    #0.001;
    first_ref = 2 * period;
    start = first_ref + first_error - (ratio - 0.5) * 1e9 / u_ring.frequency(band, vctl) - u_div.delay;
    if (start < 0.01)
      $fatal(1, "step_tb: the ring would have to start %.3f ns before the run", -start);
    #(start - $realtime);
    ring_en = 1;
  end

  // reference, first edge at first_ref
  initial begin
    #0.002;
    #(first_ref - $realtime);
    repeat (cycles + 2) begin
      ref_clk = 1;
      #(period / 2);
      ref_clk = 0;
      #(period / 2);
    end
    $display("DONE");
    $finish;
  end

  always @(posedge ref_clk) $display("REF %.7f", $realtime);
  always @(posedge fb) $display("FB %.7f", $realtime);
endmodule
