# Band bank of switched gate capacitance

## What failed

The converter-window margin was 1.89 % at ss (ring bench, CI of a6ea24a), against the 5 % that
every target needs inside some band's [f(V1), f(V5)] (ring-window-margin.md). The bank capacitors
were ideal and scaled with cscale, while the fixed load is gate capacitance, so at ss the largest
band steps grew from 1.29 to 1.35.

## Fix

The bank is now gate capacitance of the fixed load's own device (168 nm), with no switch and no
floating plate. Each bank device has its gate on the phase and its source and drain on a bank line.
The ring drives each bank line from its band bit through one inverter, so a line is high, and its
devices load the phase, while the bit is low. The cell's band ports became bank ports, since the
inverters sit in the ring and are shared by its four cells.

| Bit | Fins a side (p device, 168 nm), cd899a1 | Fins now (ring-range-replica-offset.md) |
|---|---|---|
| 0 | 31 | 35 |
| 1 | 68 | 77 |
| 2 | 144 | 163 |

Gate capacitance moves with the corner far more than cscale does. A 10-fin, 168 nm device in
inversion has 3.8 fF at tt, 2.8 fF at ss and 5.4 fF at ff (ngspice AC at 1 GHz, 0.7 V on the gate,
scratch deck). The bank and the fixed load now move together, so the band steps hardly change with
the corner. The bank still grows a little against the rest of the phase's load at ff, which slows
the lower bands there and helps the corner where ratio 8 sits lowest.

The weights were chosen from a fit of 1/f at V1 and V5 against the fins in, which was linear within
0.5 % at every corner, for the largest margin over every target from 2.0 to 3.75 GHz, not only the
eight ratios. A binary bank cannot give equal steps, but with trimmed weights its largest step is
only about 2 % above the geometric one. A bank with its top two bits thermometer-coded came out no
better in the same calculation, because bit 0 still adds the same capacitance at every level.

## Failures on the way

With n devices whose source and drain sat on the band bits directly (no inverter), the bank loaded
the upper part of the swing. That part is crossed by the falling edge, which vctl does not tune, so
f(V5) / f(V1) fell to 1.27 in band 0 at ss (1.37 before). A p device on an inverted line loads the
lower part of the swing, where the skip pull-ups act, and gave 1.35 in the same scratch run. The
control device's length did not matter (1.270 at 42 nm, 1.272 at 84 nm).

The first inverters had 4 fins and took about 1 ns to charge the bank lines from zero, which is how
the ring bench starts. The bench's first level (0.20 V) then read up to 2 % off a smooth fit over the
bank size, depending on when each band's run reached it. At 16 fins the heaviest line reaches 99 %
of vdd 0.22 ns after the supply and rides 13 mV peak to peak while the ring runs (band 0 at tt,
scratch deck).

## Results

Ring bench, `signoff sim signoff/pll.toml ring --corner CORNER` on cd899a1 (r1 runs), schematic,
against the CI of a6ea24a. Steps are f(V1) of a band over f(V1) of the band below, bands 0 to 7.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band steps at V1 | 1.09 to 1.29 | 1.07 to 1.15 | 1.11 to 1.35 | 1.07 to 1.15 | 1.08 to 1.22 | 1.08 to 1.16 |
| f(V5) / f(V1) of a band | 1.42 to 1.45 | 1.44 to 1.50 | 1.35 to 1.39 | 1.37 to 1.41 | 1.44 to 1.46 | 1.46 to 1.53 |
| window_margin_pct | 6.67 | 12.58 | 1.89 | 9.77 | 11.57 | 9.63 |
| window_worst_ratio | 13 | 14 | 10 | 15 | 12 | 8 |
| fmin_ghz (ring_low) | 1.0698 | 1.5037 | 0.7148 | 1.3116 | 1.6659 | 1.6881 |
| fmax_ghz (ring_high) | 5.6364 | 5.3097 | 4.6505 | 4.3889 | 6.3855 | 6.0120 |
| overlap_pct (band_overlap) | 25.87 | 43.48 | 17.98 | 37.42 | 29.67 | 40.15 |

The total range is now set by the two ends that need it: ratio 8 in band 0 at ff (f(V1) 1.807 GHz,
9.6 % under 2.0 GHz) and ratio 15 in band 7 at ss (f(V5) 4.116 GHz, 9.8 % over 3.75 GHz).
