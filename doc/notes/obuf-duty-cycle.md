# Output buffer: duty cycle at ss

## What failed

With the ring at 3.72 GHz at ss, every output ran at a 43.6 % duty cycle while the ring's own p0 ran
at 48.5 %. The narrowest high pulse was 116 ps. That meets the 100 ps limit but falls outside the
45 to 55 % duty cycle that the plan allows.

## Cause

An output rises when the nand's output falls through its two series nmos devices, and it falls when
a single pmos device pulls the nand's output up. With four fins in each series device against the
eight-fin output stage, the rising path was about 13 ps slower than the falling one at ss.

## Fix

The nand's series devices now have eight fins each. At ss the duty cycle is 45.9 % and the narrowest
pulse 122.6 ps, and at tt the duty cycle is 48.1 % with a narrowest pulse of 129.0 ps (obuf testbench,
schematic).
