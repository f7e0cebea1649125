# logic: window flags a cycle early in the model

## What failed

The real-number PFD raised win and win2 a window after the first edge of a comparison and cleared
them just after the next rising reference edge. With the feedback leading, the flags were up
before the reference edge of the same comparison, so the logic saw them one edge earlier than from
the circuit. While disabled, the model read as no error. The SDC timed both flags from the rising
edge of the reference.

## Cause

The circuit (spice/pfd.sp) presets its samplers to an error while ref is low and samples the window
line as the reset starts. A clocked-inverter master and slave then retime the flags on the falling
edge of ref and hold them for a period. The logic's rising edge therefore sees the comparison made
at the previous rising edge, whichever input led, and a cycle with no reset while ref is high reads
as an error. en low holds both masters at an error.

## Fix

pfd_model now does the same. It notes when up and dn rose, compares their gap with W and 2W when the
later one comes while ref is high, and sets the flags on the falling edge, as an error when en is
low or no such comparison came. The SDC gives win and win2 their 800 ps and 300 ps input delays from
the falling edge, so the rising edge that samples them has half a period.

The first sample after the PFD starts now reads as an error, as it does from the circuit, so each
lock takes one more reference cycle. The worst preset lock in the logic bench went from 551.0 ns to
555.0 ns (`python3 bench/logic.py` before and after, model).

With the flags timed from the falling edge, the worst setup path of the routed block runs from win
to the state timer, with 692.4 ps of slack at the slow corner, against 1503.2 ps before
(`signoff sim signoff/pll.toml flow`, extracted parasitics, 5 % derate). The flow has 0 violations
and 7.9 ps of hold slack, a removal check of the reference domain's reset at the fast corner.
