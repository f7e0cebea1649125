# ladder: quarter taps for the fine conversion

The ladder is still one 35 kOhm string carrying about 20 uA at 0.70 V, with 12.5 kOhm from vdd to
v5 and from v1 to vss. The 0.2 V between v1 and v5 used to be eight 1.25 kOhm units (25 mV each).
It is now sixteen 625 Ohm units of 12.5 mV, so that the precharge stage can aim at the centre of
each 25 mV interval between a coarse level and its midpoint.

| Nodes | Level at 0.70 V | Used by |
|---|---|---|
| v1 to v5 | 0.25 to 0.45 V in 50 mV steps | replicas in the coarse conversion, v1 and v5 also by pre |
| m12, m23, m34, m45 | 0.275 to 0.425 V | replicas 1 to 4 in the fine conversion |
| t0 to t7 | 0.2625 + 0.025 k V | pre, the preset taps after a fine conversion |
| mid | vdd/2 (the v3 node through 100 Ohm) | pre, the fallback without preset |

Every level scales with vdd.

The midpoints now carry 0.5 pF like v1 to v5, because a fine conversion puts the replicas' bias
inputs on them and the replicas kick their input at every start. The quarter taps only drive the
comparator input of pre through its select tree, so they carry wire load only, as the midpoints did
before.

The resistance behind any tap is unchanged (at most 8.75 kOhm at v3), so the 10 nA that the off
select devices can leak at 125 C still moves a tap by about 0.1 mV. With nine holding capacitors
instead of five, the string's common mode recovers from a kick more slowly (about 4.5 pF against
6.25 kOhm, near 28 ns at tt instead of 15 ns). The same kick is spread over nearly twice the
capacitance, so the disturbance is smaller in proportion. This recovery time is an estimate and
was not simulated on its own.

## Checked

A DC operating point of ladder and pre at tt for every select code (0 to 15) put the selected tap
within 3 uV of its nominal level. The supply current of the string is 20.03 uA at tt, 15.85 uA at
ss and 26.30 uA at ff (bench pre, see pre-quarter-taps.md).
