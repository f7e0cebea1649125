# Pump: the NMOS source's drain collapsed at turn-on

## What failed

At tt the pump delivered a net charge at zero phase offset that moved with mismatch by up to 0.6 fC
a cycle (about 16 ps of static phase error for seed 1), and the charge per picosecond of offset fell
to about 60 % of Icp.

## Cause

dnb and upb came from one inverter and dn and up from two, so dnb always switched first. At the
start of a dn pulse the dummy switch opened before the output switch closed, and for about 7 ps the
NMOS bank had no path. Its drain fell from 0.28 V to 0.02 V, the bank went into triode, and when the
output switch closed it drew a spike and a 30 ps tail from vctl. The length of that gap depended on
four gate delays, so mismatch changed the charge.

## Fix

Each switch pair is now driven from paths of equal delay (an inverter against a pass gate), and the
drivers are skewed. The drivers of the PMOS switches pull down harder and those of the NMOS switches
pull up harder, so a switch always closes before its partner opens. In the same run the drain nodes
now stay within 0.41 to 0.48 V (PMOS) and 0.25 to 0.31 V (NMOS), the nominal static phase error is
-1.5 ps and the charge gain is 37.6 uA against 35.8 uA of Icp.
