# logic: bench cases that two mutations passed, and a reset test blind to internal registers

## What failed

Two mutations of pll_ctrl passed every case of the logic bench: lock declared when win2 stays low
instead of win, and relock_en ignored (both ways). The reset test passed designs in which lor_wdog,
band_table, cal_fail or q_sample had lost their reset value.

## Cause

No case held a phase error between W and 2W through an acquisition, so win and win2 always agreed
there. The only loss-of-lock case ran with relock_en set, and a loop that skips the retarget still
locks again after a 700 ps step, so the case could not tell. The reset test read the output pins
only and stopped 64 cycles after reset, before calibration ended. cal_fail reaches a pin only
through a CAL read. band_table and q_sample are always written before they are read, and lor_wdog
reaches the pins only through AND gates whose other input is low at start-up, so none of the three
shows as unknown at a pin.

## Fix

Three cases were added. steady_error holds the reference 70 ps behind the feedback for the first
200 comparisons of an acquisition and requires no lock. lol_relock and lol_hold step the reference
by 700 ps in lock, with relock_en from reset (set) and cleared, and count ring stops and gate
closures.

The reset test now runs through calibration, lock and a 200 ns reference outage. It reads CTRL,
STATUS and CAL in turn on every cycle, samples the outputs on both clocks, and reads every
flip-flop by name on its own clock. A pytest check fails when a register assigned in the design is
missing from that list.

| Mutation | Bench before | Bench now |
|---|---|---|
| lock on win2 | 0 failed | steady_error fails |
| relock_en taken as always set | 0 failed | lol_hold fails |
| relock_en taken as always clear | 0 failed | lol_relock fails |

Each mutation was applied to a scratch copy and run with `python3 bench/logic.py`. The bench
before is the committed testbench and models on the committed logic. The bench now is the current
testbench and models on the fixed logic, where the table's case is the only one that fails.

| Reset removed from | Unknown bits reported |
|---|---|
| lor_wdog | 1 |
| band_table | 24 |
| cal_fail | 16 (8 of them reg_rdata, through the CAL read) |
| q_sample | 5 |
| sel (the existing planted bug) | 4 |

These come from the reset test in Icarus on planted copies of the fixed logic. The reset test
before reported 0 for the first four.
