# Ring frequency drift from the band plates after a start

## What failed

While the ring bench was being shortened, band 7 at ss read 3.0645 GHz at vctl 0.20 V in the
first nanosecond after a start from the stopped ring's operating point, and 3.0336 GHz 12 ns later,
1 % lower. From a start at zero (uic) it read 3.0271 GHz at first and 3.0333 GHz after 12 ns, still rising
towards the same level.
At 0.50 V, from zero, it rose from 4.6429 GHz at 1 ns to 4.6627 GHz at 14 ns. At tt the same
drift is about 0.1 %, and band 0 does not drift at all.

## Cause

A band capacitor whose switch is off has a floating bottom plate, held by its 1 MOhm keeper to
vdd and by the switch's leakage. Running, the plate follows the output with its mean near vdd less
half the swing, and its peaks open the switch's drain diode. The stopped ring leaves the plate at
vdd with the output low, so after a start the peaks forward-bias the diode hard and the plate
falls towards its running level, first quickly, then slowly as the diode turns off. From zero the
plate starts below its running level and the keeper and the leakage pull it up over about 10 ns.
In both cases the off capacitor loads the phase slightly differently until the plate arrives.

## What we did

Nothing in the cell. A keeper to the capacitor's own output instead of vdd (scratch copy, 10
MOhm) removed the diode current, but the switch's leakage at 125 C still pulled the plate up, and
band 7 at ss ran about 1 % slower, which would move every band with an off capacitor and every
bench that holds the ring.

The ring bench starts every run from zero, where the reading is closest to the settled rate in the
first nanoseconds, and reads band 7 at ss under its settled rate, by 0.26 % at 0.50 V. The model
bench starts its ring decks from the operating point, so its band 7 at 0.20 V at ss read 3.0847 GHz
(gear at 4 ps), 1.7 % above the settled rate. The main ring in the loop also starts from the
stopped state after precharge, so it runs up to about 1 % fast at ss for the first nanoseconds, and
the loop removes that drift with the rest of the preset error.

All figures are from the schematic, in scratch runs of the ring bench's staircase deck at a 2 ps
step, and from the model bench's `ring_frequencies` called at each corner.

The plates are gone since the bank became gate capacitance on driven bank lines
(ring-bank-gate-capacitance.md), so this drift no longer arises.
