# Detector: ref path slower than the fb path

## What failed

With ref leading fb by 10 ps at the pins, the up and dn edges were only 3.9 ps apart at tt, a
systematic skew of about 6 ps that goes straight into the static phase error.

## Cause

The first input inverter of ref also clocked the two flag registers, so it carried more load than
its fb twin.

## Fix

The flag registers now have their own inverter on ref, and fb drives a matching dummy inverter, so
both pins and both detector paths see the same load. The skew at zero offset is now below 0.3 ps at
tt.

The detector was later redesigned to 120 devices (pfd-lean-redesign.md), and this part of it changed.
