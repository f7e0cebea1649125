# Divider: charge sharing in the prescaler flop

## What failed

The first cut of div23 divided by 9 instead of 8 at every corner and clock rate, and only with
p = 0. In the third cell the prescaler output fell on its clock edge and then rose again about 50 ps
later, so that cell stretched one of its periods.

## Cause

The first stage of the prescaler flop pulls xq low through out, or through modout and p in series.
modout sat next to xq and p next to ground. With p low, the node between them was left charged from
an earlier cycle in which modout was high. When modout rose while the clock was high, that charge
shared onto xq and lifted it to about 0.32 V. The evaluating stage behind it partly discharged yq,
and the output stage pulled out back up.

## Fix

p now sits next to xq and modout next to ground. p is static, so with p low the inner node never
connects to xq, and with p high it is simply part of xq. A clock-rate run at 2 GHz shows the
right count at every ratio.
