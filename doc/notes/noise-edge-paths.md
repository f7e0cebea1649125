# Detector and divider jitter from the nodes of each edge's path

## What failed

The detector and divider were not in the jitter estimate. The first way we tried to add them, a
kick on every node of an edge's path in one cycle, gave numbers that cannot be split by node. With
0.01 fC on each node of the path from ref to upb (tt, a scratch run before 4a5ce98), the
crossings moved by 113, -84, 193, 50, -399 and 40 fs in turn: the kick on upb_i moved its own
crossing by -449 fs, yet upb, whose transition had already begun, ended only 40 fs from where it
started. A kick changes the shape of a node's ramp rather than shifting it, so a later stage does not
pass a crossing's shift on whole, and only the sum over the path is measured. At 0.04 fC the kick on
upb made it glitch.

## Fix

Each edge's path is traced back from the output to its source in a noiseless run: at every node,
of the gates and far channel ends of the devices on it, the one that crossed vdd / 2 last before the
node did is its cause (`trace_path`). At each node's crossing the bench takes

* the current noise of every device on the node, by .noise with its terminals at that instant,
* the node's capacitance, from an ac run at 1 GHz of every device and capacitor on it,
* its slew rate from the run.

A charge q on a node of capacitance C slewing at SR moves its crossing by q / (C SR). We take it to
move the edge as much, and to do so while the node ramps from its rail to vdd / 2, (vdd / 2) / SR.
White noise gives the edge a variance of h^2 T S / 2 a cycle and flicker moves it by h T times its
slow current (`noise.edge_reference`). This is an estimate with those two assumptions, and it says
so in the bench's output.

The paths traced at tt (66dd59b) are ref, refb_i, ref_i, up_eval, qa, upb_i, upb and fb, fbb_i,
fb_i, dn_eval, qb, dn_i, dn in the detector (upb and dn switch the pump's output), and ck, ckb, ckg,
cell 0's ney and ye, mod0, fbb, fb in the divider at ratio 15. The detector runs at 1 GHz in this
deck, enabled after its first clock edge, with the pump at the lock point as its load.

| Corner | ref to upb | fb to dn | ck to fb | rj_pfd_ps | rj_div_ps |
|---|---|---|---|---|---|
| tt | 363 fs | 230 fs | 319 fs | 0.14 | 0.10 |
| ss | 622 fs | 372 fs | 526 fs | 0.21 | 0.16 |
| ff | 245 fs | 167 fs | 221 fs | 0.10 | 0.07 |

The edge figures are rms jitter an edge, at the detector's input; the rj figures are their share
of the output's jitter, through the loop. As a cross-check of the capacitance, the first four nodes
from ref (refb_i, ref_i, up_eval, qa), whose inputs crossed well before them, slewed with 88, 51, 36
and 70 uA in the kick experiment above (charge over own shift), and with 59, 54, 29 and 48 uA from
capacitance times slew.
