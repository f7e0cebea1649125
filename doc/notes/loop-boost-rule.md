# Loop: the settling run's boost follows the logic's clean-run rule

## What failed

The settling run held the boost for a fixed BOOST_CYCLES (48) reference cycles from the release. The
logic now ends the boost on the loop's state (logic-boost-clean-end.md), and BOOST_CYCLES is gone
from rtl/pll_ctrl.sv, so bench loop stopped on a missing parameter before its settling run, and
`tests/test_loop.py` failed on the settling deck.

## Cause

The bench copied the logic's boost length instead of applying its rule. The rule reads the win flag
of the transistor detector, so its end edge is known only while the run goes on.

## Fix

`boost_end()` in bench/loop.py is the rule of ACQUIRE, with BOOST_MIN, BOOST_CLEAN and BOOST_MAX read
from rtl/pll_ctrl.sv. Edge e counts from the release, the state timer reads e - 1, and the flag that
edge e samples is win as the detector retimed it on the falling edge before, so it reports the
comparison made at edge e - 1. The boost ends on the first edge whose own flag completes
BOOST_CLEAN (16) clean flags in a row, from BOOST_MIN cycles on, or on edge BOOST_MAX. The first flag after the release is
always an error, so the earliest end is edge 17.

The settling run is one ngspice run in pipe mode, driven from the bench. It starts with the boost
held, stops 0.2 ns before each reference edge from the release on, and reads win there. The flag is
stable from the falling edge, so this is the value that the logic samples. Once the rule fires, the
bench alters the code and boost sources so that they fall 50 ps after that edge (the logic's
clock-to-output delay, as on the release) and resumes. The run then goes on for 20 more reference
edges and 0.5 ns, and those 20 edges are the ones judged for lock_err_ps. They are the edges after
the one the boost ends on, which are the first on which the logic counts lock. The run is therefore
37 to 84 cycles long, depending on the loop.

After the run the bench samples win from the saved waveform on every reference edge, and fails
unless those flags are the ones read during the run, the rule gives the same end on them, and the
boost line is high on edges 1 to the end and low after it. The real-number loop of the agreement
takes the boost end at the same time. `settle_boost_cycles` is the end edge.

The table compares the kept way with two that find the end in a first pass, and with a plain run
that is given the end edge, which none of them has beforehand. The runs were made by hand at tt on
the settling deck of the bench's last run with the fixed boost, whose start the new run at tt
shares. The rule ends its boost on edge 36 (56 cycles in all).

| Way | CPU (s) | Source |
|---|---|---|
| one run, stopped before each edge up to the end, then resumed (kept) | 93.7 | run |
| the same deck in one batch run with the end edge given, no stops | 89.2 | run |
| a first pass with the boost held to BOOST_MAX (63 edges), then that batch run | about 190 | estimate, the batch run scaled by cycles |
| a first pass stopped when the rule fires, then that batch run | about 150 | estimate, the same |

The stops cost about 5 % over a plain run. On every edge the stopped run and the plain run agree
within 0.18 ps, and lock_err_ps came out 5.604 ps against 5.609 ps, so the stops do not change the
run. The two hand runs are not part of the repository.

## Results

From `signoff sim signoff/pll.toml loop --corner CORNER` (schematic, with the settling run's
oscillator and divider behavioural), at ff on fac4ae3 and at tt and ss on 5992394, which differs
from it only in a printed comment:

| Corner | Start error (ps) | Flags from edge 1 (1 an error) | settle_boost_cycles | Run (cycles) | settle_ns | lock_err_ps | settle_step_err_pct |
|---|---|---|---|---|---|---|---|
| tt | -9.4 | 1011111111111111111100... | 36 | 56 | 85 | 5.604 | 21.41 |
| ss | -85.3 | 11110000... | 20 | 40 | 33 | 5.927 | 13.59 |
| ff | -151.2 | 1111100011111111110000... | 34 | 54 | 77 | 4.875 | 15.12 |

At ff the first clean run broke after three flags, when the error swung back past W, and the boost
went on. In the bench's last run with the fixed 48 cycles, lock_err_ps was 0.70 ps at tt, judged
from 10 cycles after the boost, where the loop's tail had died out. The boost now ends as soon as the
tail is inside W. At tt it ends with the error at -4.8 ps and rising, and the loop at its normal
bandwidth lets it sag to -5.6 ps before it creeps back to -4.2 ps by the last judged edge. At ss
the error crosses zero and reaches -5.9 ps on the last judged edge.

CPU of the settling run, which now includes reading its waveform, was 88.5, 54.0 and 88.5 s at
tt, ss and ff, against 109.5 to 139.0, 100.7 to 116.2 and 119.7 to 121.5 s for the 77-cycle runs
of the bench's earlier runs with the fixed boost. The whole bench took 558.3, 513.8 and 589.9 s.
The model_agreement miss at tt comes from the pump's charge per pulse at code 28
(loop-boost-agreement.md) and is the same with the boost ending on edge 36 (21.41 % against
21.37 %).
