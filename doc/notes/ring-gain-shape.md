# Ring gain over the control range

## What failed

With vctl on a plain 12-fin control device and a 2:1 mirror into the skip headers, each band's
f(vctl) was S-shaped. Band 3 at tt ran 2.07, 2.17, 2.39, 2.66, 2.84, 2.91 and 2.94 GHz at 0.20 to
0.50 V in 50 mV steps, so Kvco / f fell from 2.2 /V near 0.30 V to 0.2 /V near 0.50 V. A loop that
locks near the top of the range would then have a tenth of its design bandwidth.

## Cause

Two ends flattened. Below about 0.27 V the control device is in weak inversion, and the floor current
sets the frequency. Above about 0.40 V vb fell under 0.1 V, the skip headers left saturation, and the
skip current was limited by the skip devices instead of by the bias.

## Fix

The diode and the skip header are now both 16 fins, so vb stays above about 0.3 V and the headers stay
in saturation over the whole range. The enable device under the control device is now 4 fins of 84 nm
and degenerates it. With a 4-fin floor device, band 3 at tt gave a Kvco / f of 0.9 to 1.6 /V between
0.20 and 0.50 V. The floor device was later cut to 3 fins to widen the bands. A low-threshold control
device gave a flatter curve but bent over above 0.40 V, so it was not used.
