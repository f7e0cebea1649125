// Watchdog oscillator
`timescale 1ns/1fs

module wdog_model #(
  parameter real PERIOD_NS = 2.05,
  parameter real PHASE_NS  = 0.37
) (
  input  logic en,
  output logic ck
);
  import model_file::*;

  real period, phase;

  initial begin
    period = lookup("wdog.period_ns", PERIOD_NS);
    phase  = lookup("wdog.phase_ns", PHASE_NS);
    ck = 0;
    #(phase);
    forever begin
      #(period / 2);
      ck = en ? ~ck : 1'b0;
    end
  end
endmodule
