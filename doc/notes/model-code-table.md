# Pump code table against the measured ring gain

## What failed

The logic's pump table holds code 12 at every ratio, which suits a ring whose Kvco follows its
frequency at 0.7 to 1.2 f per volt. The model bench at tt (schematic, run of `signoff sim ... model
--corner tt`) measured Kvco between 1.30 and 2.31 f per volt at the lock points of the bands that the
calibration picks. With code 12 the largest bandwidth was 19.1 MHz (N = 13 in band 6, R and C at 0.8),
above the specification's 15 MHz, while the smallest phase margin was still 57 degrees.

## Cause

The starved ring's gain peaks in the middle of the control range and falls towards both ends, and
its middle is about twice the plan's gain. A ratio whose target sits in the middle of its band sees
nearly twice the gain of one near V5.

## Fix

The table is chosen per ratio from the measured Kvco of the band in use, at every corner together,
because the logic holds one table (the CODE_TABLE parameter of pll_ctrl). For each code the model
evaluates the four R/C spreads and keeps the code with the largest worst margin, in degrees of phase
margin above 50 and in dB of bandwidth inside 5 to 15 MHz. At tt alone it picks 10, 5, 6, 8, 7, 5, 6
and 7 for N = 8 to 15. `python3 bench/model.py --choose` measures the three corners and prints the
table for all of them. From the tt and ss runs together (ff did not run, see the bench note), the
choice is 10, 7, 7, 7, 7, 8, 6 and 7 for N = 8 to 15, which is CODE_TABLE = 32'h7687_777A. The same
analysis on those runs' operating points gives 7.2 to 13.0 MHz and at least 54 degrees at tt, and
6.6 to 9.4 MHz and at least 53 degrees at ss. Until the logic carries such a table, bw_high stays
missed (19.1 MHz at tt and 15.5 MHz at ss with code 12).

## The table over three corners

Once the model bench ran at ff, the table above gave 16.1 MHz at N = 8 at ff, where the pump's unit
current is 4.0 uA against 3.0 uA at tt. The same choice over tt, ss and ff, on the operating points
of the calibration that probes the neighbouring band, gives 6, 7, 8, 7, 7, 7, 6 and 7 for N = 8 to 15
(CODE_TABLE = 32'h7677_7876). bench model then gave 6.2 to 11.5 MHz and 51.9 degrees at tt, 6.5 to
9.8 MHz and 52.4 degrees at ss, and 7.8 to 12.7 MHz and 55.5 degrees at ff (model).

## The table under the probe rule that looks at the far end

With the band search's rule of doc/notes/logic-probe-direction.md, ratio 8 at ss is stored in band
4 and locks at 0.397 V, where the ring's gain is lower, and the table above gave it 49.25 degrees
of margin with R and C at 0.8, under the 50 of phase_margin. loop.choose_table over the three
corners' operating points, taken from the fits and pump sweeps of the signoff runs of bench model at
tt, ss and ff (model), gives 7, 6, 6, 7, 7, 7, 6 and 7 for N = 8 to 15, which is
CODE_TABLE = 32'h7677_7667. With the pump and filter of doc/notes/cp-boost-bank.md and
doc/notes/lf-boost-path.md the choice is the same and main's table gives 49.30 degrees, and bench
model gave 7.50 to 11.68 MHz and at least 54.88 degrees at tt, 6.24 to 9.79 MHz and 51.85 degrees
at ss, and 7.80 to 12.08 MHz and 55.47 degrees at ff (model).

