// Phase step of the real-number loop: ring, divider, PFD and filter with no logic
`timescale 1ns/1fs

module step_tb #(
  parameter int BAND = 0
);
  import model_file::*;

  // taken from plusargs: ratio, pump code, first edge error (ns) and reference cycles; the boost
  // (its pump code and its end after the first reference edge, ns) and the reference step (the
  // first edge it moves and by how much, ns) are optional
  integer ratio, pump_code, cycles, boost_code, step_edge;
  real    first_error, period, first_ref, start, boost_end, step;

  logic       ref_clk = 0, ring_en = 0, boost = 0, div_rst = 0;
  logic [2:0] band, p;
  logic [4:0] code;
  logic       up, dn, win, win2, fb, p0, p2, p4, p6;
  real        vctl, vz, freq;

  pfd_model   u_pfd (.ref_clk, .fb, .en(1'b1), .up, .dn, .win, .win2);
  cp_lf_model u_cp (.up, .dn, .code, .boost, .en(1'b1), .pre_vz(0.0), .pre_vctl(0.0), .vctl, .vz);
  // the ring holds only BAND, so the parameter file needs no curve of another band
  ring_model  #(.BANDS(8'b1 << BAND)) u_ring (.vctl, .en(ring_en), .band, .p0, .p2, .p4, .p6, .freq);
  div_model   u_div (.ck(p0), .p, .rst(div_rst), .fb);

  initial begin
    if (BAND < 0 || BAND > 7)
      $fatal(1, "step_tb: band %0d is not 0 to 7", BAND);
    if (!$value$plusargs("ratio=%d", ratio) || !$value$plusargs("code=%d", pump_code) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("first_error_ns=%f", first_error))
      $fatal(1, "step_tb: ratio, code, cycles and first_error_ns are all needed");
    if ($value$plusargs("boost_code=%d", boost_code) != $value$plusargs("boost_end_ns=%f", boost_end))
      $fatal(1, "step_tb: boost_code and boost_end_ns go together");
    if ($value$plusargs("step_edge=%d", step_edge) != $value$plusargs("step_ns=%f", step))
      $fatal(1, "step_tb: step_edge and step_ns go together");
    if (!$test$plusargs("boost_code=")) boost_end = -1;
    if (!$test$plusargs("step_edge=")) step_edge = -1;
    band   = 3'(BAND);
    p      = 3'(ratio - 8);
    period = 1e9 / lookup("fref", 250e6);
    boost  = boost_end > 0;
    code   = boost ? 5'(boost_code) : 5'(pump_code);

    // The divider's reset rises only once its parameters are read, since it loads first_extra then.
    #0.0005;
    div_rst = 1;

    // The ring's first rising edge comes half a period after its start and the divider's first
    // edge on its (N + first_extra)th, so the start is set back from the wanted first feedback edge
    // by that much.
    #0.001;
    first_ref = 2 * period;
    start = first_ref + first_error - (ratio + u_div.extra - 0.5) * 1e9 / u_ring.frequency(band, vctl)
            - u_div.delay;
    if (start < 0.01)
      $fatal(1, "step_tb: the ring would have to start %.3f ns before the run", -start);
    #(start - $realtime);
    ring_en = 1;
    div_rst = 0;
  end

  // end of the boost
  initial begin
    #0.003;
    if (boost_end > 0) begin
      #(first_ref + boost_end - $realtime);
      boost = 0;
      code  = 5'(pump_code);
    end
  end

  // reference, first edge at first_ref
  initial begin
    #0.002;
    #(first_ref - $realtime);
    for (int edge_index = 1; edge_index <= cycles + 2; edge_index++) begin
      ref_clk = 1;
      #(period / 2);
      ref_clk = 0;
      #(period / 2 + (edge_index == step_edge ? step : 0.0));
    end
    $display("DONE");
    $finish;
  end

  always @(posedge ref_clk) $display("REF %.7f", $realtime);
  always @(posedge fb) $display("FB %.7f", $realtime);
endmodule
