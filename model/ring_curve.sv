// Ring frequency against band and vctl, as a fitted table per band
`timescale 1ns/1fs

module ring_curve #(
  parameter real F0_LOW     = 1.704e9,
  parameter real BAND_RATIO = 1.156,
  parameter real K          = 1.0,
  parameter real VMID       = 0.35,
  parameter logic [7:0] BANDS = 8'hFF
);
  import model_file::*;

  localparam int MOST = 16;

  // Each band is a table of f and df/dvctl at the nodes, joined by cubic Hermite segments. A run
  // without a parameter file fills it from the first-cut line f0[band] (1 + k (vctl - vmid)).
  // Only the bands set in BANDS are read and held, so that a bench fitted in one band needs no
  // values for the others; asking for a band not held stops the run.
  real    node [0:MOST-1];
  real    table_f [0:7][0:MOST-1];
  real    table_d [0:7][0:MOST-1];
  real    scale [0:7];
  integer points;

  initial begin : fill
    real f0;
    points = int'(lookup("ring.points", 7));
    if (points < 2 || points > MOST)
      $fatal(1, "ring: %0d curve points, 2 to %0d allowed", points, MOST);
    for (int i = 0; i < points; i++)
      node[i] = lookup($sformatf("ring.v_%0d", i), 0.20 + 0.30 * i / (points - 1));
    for (int b = 0; b < 8; b++) begin
      scale[b] = 1.0;
      if (!BANDS[b]) continue;
      f0 = F0_LOW * BAND_RATIO ** b;
      for (int i = 0; i < points; i++) begin
        table_f[b][i] = lookup($sformatf("ring.f_%0d_%0d", b, i), f0 * (1 + K * (node[i] - VMID)));
        table_d[b][i] = lookup($sformatf("ring.d_%0d_%0d", b, i), f0 * K);
      end
    end
    for (int i = 1; i < points; i++)
      if (node[i] <= node[i - 1])
        $fatal(1, "ring: curve nodes must rise");
  end

  // straight on past the ends with the end slope, and never below a tenth of the slowest node
  function automatic real curve(int code, real control);
    real value;
    int  i;
    if (!BANDS[code])
      $fatal(1, "ring: band %0d is not held by this model", code);
    if (control <= node[0]) begin
      value = table_f[code][0] + table_d[code][0] * (control - node[0]);
    end else if (control >= node[points - 1]) begin
      value = table_f[code][points - 1] + table_d[code][points - 1] * (control - node[points - 1]);
    end else begin
      i = 0;
      while (control > node[i + 1]) i++;
      value = hermite(control, node[i], node[i + 1], table_f[code][i], table_f[code][i + 1],
                      table_d[code][i], table_d[code][i + 1]);
    end
    if (value < 0.1 * table_f[code][0]) value = 0.1 * table_f[code][0];
    return value;
  endfunction

  function automatic real at(int code, real control);
    return scale[code] * curve(code, control);
  endfunction
endmodule
