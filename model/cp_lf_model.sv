// Charge pump into the loop filter (R in series with C1, C2 on vctl), with the precharge currents
// and the acquisition boost, which halves R
`timescale 1ns/1fs

module cp_lf_model #(
  parameter real IU        = 3.0e-6,
  parameter real R         = 4.0e3,
  parameter real C1        = 20.0e-12,
  parameter real C2        = 1.25e-12,
  parameter real RSCALE    = 1.0,
  parameter real CSCALE    = 1.0,
  parameter real LEAK      = 10.0e-9,
  parameter real MISMATCH  = 0.0,
  parameter real VDD       = 0.70,
  parameter real VCTL_INIT = 0.0,
  parameter real STEP_NS   = 0.025
) (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] code,
  input  logic       boost,
  input  logic       en,
  input  real        pre_vz,
  input  real        pre_vctl,
  output real        vctl,
  output real        vz
);
  import model_file::*;

  real pump [0:31];
  real resistance, r_normal, r_boost, c1, c2, leak, mismatch, supply;
  real charge, difference, last;
  real into_vctl, into_vz;

  initial begin
    pump[0]    = 0;
    for (int c = 1; c < 32; c++)
      pump[c] = lookup($sformatf("cp.i_%0d", c), c * IU);
    r_normal   = lookup("lf.r", R) * lookup("lf.rscale", RSCALE);
    r_boost    = lookup("lf.r_boost", r_normal / 2);
    resistance = r_normal;
    c1         = lookup("lf.c1", C1) * lookup("lf.cscale", CSCALE);
    c2         = lookup("lf.c2", C2) * lookup("lf.cscale", CSCALE);
    leak       = lookup("cp.leak", LEAK);
    mismatch   = lookup("cp.mismatch", MISMATCH);
    supply     = lookup("vdd", VDD);
    vctl       = lookup("lf.vctl_init", VCTL_INIT);
    vz         = lookup("lf.vz_init", vctl);
    charge     = c1 * vz + c2 * vctl;
    difference = vctl - vz;
    last       = 0;
    into_vctl  = 0;
    into_vz    = 0;
  end

  function automatic real pump_current();
    real current;
    current = 0;
    if (en) begin
      if (up) current += pump[code] * (1 + mismatch / 2);
      if (dn) current -= pump[code] * (1 - mismatch / 2);
    end
    return current - leak;
  endfunction

  // Advance the exact solution for the currents in force since the last event, then take the new
  // ones. The total charge grows with the sum of the currents, and vctl - vz relaxes with
  // tau = R C1 C2 / (C1 + C2).
  task automatic advance();
    real dt, tau, settled;
    dt = ($realtime - last) * 1e-9;
    last = $realtime;
    tau       = resistance * c1 * c2 / (c1 + c2);
    settled   = tau * (into_vctl / c2 - into_vz / c1);
    charge     += (into_vctl + into_vz) * dt;
    difference = settled + (difference - settled) * $exp(-dt / tau);
    vctl = (charge + c1 * difference) / (c1 + c2);
    vz   = (charge - c2 * difference) / (c1 + c2);

    // the pump and the precharge stage saturate at the rails
    if (vctl < 0 || vctl > supply) begin
      vctl = vctl < 0 ? 0 : supply;
      charge = (c1 + c2) * vctl - c1 * difference;
      vz = (charge - c2 * difference) / (c1 + c2);
    end

    into_vctl  = pump_current() + pre_vctl;
    into_vz    = pre_vz;
    resistance = boost === 1'b1 ? r_boost : r_normal;
  endtask

  // state before each change of current, then on a short step while anything moves
  always @(up or dn or code or boost or en or pre_vz or pre_vctl) advance();

  // A coarse step once the filter rests and only the leakage flows. Any change of current ends the
  // coarse step at once, since vctl and vz are only brought up to date here and the precharge stage
  // stops on vz.
  always begin
    if (into_vctl + leak != 0 || into_vz != 0 || difference > 1e-6 || difference < -1e-6) begin
      #(STEP_NS);
    end else begin
      fork
        #1;
        @(up or dn or code or boost or en or pre_vz or pre_vctl);
      join_any
      disable fork;
    end
    advance();
  end
endmodule
