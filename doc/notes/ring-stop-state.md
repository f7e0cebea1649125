# Ring stop state and restart

## What failed

With en low, vb goes to vdd and every p device in the cells turns off. The first stop held p0 to p2
high and p3 low, which looked like a state in which no n device fights. It drew 88 uA at tt and left
p0 at 0.53 V, p1 at 0.47 V and p4 at 0.19 V.

## Cause

A high node charges its cell's floating rail backwards through any p device whose gate is low, and
the rail then feeds a low node of the same cell through another such device. Checking all 256
states of the eight phases shows that every state except all-low has at least two such paths or n
fights, because a ring has no static state that every stage agrees with.

## Fix

While stopped, every phase is pulled low by a small n device and the rails discharge, which draws
under 0.1 uA. Released all at once, the ring then sat in a common-mode state for about 0.7 ns before
oscillating, and the start depended on small load differences. The holds on p0 to p3 are now released
about 100 ps after those on p4 to p7 (an RC delay and one inverter). p4 to p7 rise first, which is a
valid snapshot of the oscillation, and the first rising edge on p0 comes 136 to 140 ps after en at tt
(band 5, vctl 0.35 V), whether the ring was stopped for 0.4 ns or for 2 ns.
