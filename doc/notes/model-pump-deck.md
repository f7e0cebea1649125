# model: the pump sweep's operating point

## What failed

Once the fit carried every code from 1 to 31, the pump sweep held 62 pumps, each with its own
cpbias, in one DC deck. After the boost bank got its own switches and park diodes, that deck took
101 s of CPU at tt and 152 s at ff, which put bench model at ff at 454 s against its 7 minutes
(`signoff sim signoff/pll.toml model`, schematic).

## Cause

Nearly all of it was the operating point before the sweep: the same deck with `op` alone took
138 s at ff, and ngspice needed dynamic gmin stepping to find it. The pumps share only vctl and the
supply, but the solver works on them as one circuit. A deck of two codes (four pumps) found its
operating point in 0.6 s, and one of eight codes in 9 s.

## Fix

pump_currents runs two codes to a deck, sixteen decks for codes 1 to 31. The pump part of the
bench then took 14 s at tt and 15 s at ff, and every current in the fit moved by under 5 ppm.
