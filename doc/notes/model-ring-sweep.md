# model: every band, read after the ring has settled

## What failed

bench model ran only the bands that its copy of the band search visited, about six of the eight,
and filled the others from the nearest band scaled by the mean step between bands. At tt that
filling put band 0 at 0.897 GHz at 0.20 V, where the ring runs at 1.070 GHz (`signoff sim
signoff/pll.toml model --corner tt`, schematic), so every model run that reached band 0 ran it
16 % slow. With the replicas 10 % off, the calibration can reach any band.

The staircase also read its first level, 0.20 V, while the ring's bias was still settling after
the enable. Held 2.8 ns a level, band 2 at tt read 1.321 GHz there against 1.331 GHz once settled,
and band 6 read 2.864 against 2.854 GHz (hand runs of bench/model.py's ring deck, schematic).

## Cause

After the enable the ring's frequency drifts for about 2 ns (band 6 at 0.50 V went from 4.74 to
4.61 GHz over its first 2.5 ns), while after a 50 mV step of vctl it is right from the first full
period. Holding every level for 2.8 ns, enough for two periods of band 0 at 0.20 V at ss, made
the sweep of all eight bands cost more than the whole bench may.

## Fix

Every band is run at every corner, and a band that was not measured stops the bench. The sweep runs
the top level first for 2.0 ns without a reading, then the others downwards, then the top level
again. Each level is held for 0.25 ns and 1.5 periods at a bound below its frequency, the band
below's frequency at that level, or 0.6 GHz for band 0 (0.71 GHz at 0.20 V at ss), and is read over
the whole periods between an odd number of zero crossings of p0 - p4. The levels run from 0.20 to
0.55 V. With the replicas 10 % off, the lock points of every retarget in the lock sweeps lay between
0.235 and 0.459 V at the three corners when the sweep ran from 0.15 to 0.60 V, and with the band
search's first probe rule ratio 11 at ss needed 0.51 V (doc/notes/model-lock-time.md). Outside the
swept range the model holds the ring at the end's frequency (ring.vmin and ring.vmax).

These were checked at tt against staircases held 2.8 ns a level. Bands 2 and 6 read within 0.02 and
0.06 % of the settled values, the largest difference at 0.45 V in band 6, just after the warm-up. A
hold of 0.25 ns before the reading gave the same figures as 0.40 ns within 0.02 % in all eight
bands, and 1.5 periods read on both crossings the same as two periods on rising crossings within
0.02 % at ss and ff (hand runs of bench/model.py, schematic). A 5 ps step cost 13 % less than 4 ps
but read band 6 0.1 to 0.2 % lower, and was not taken. The eight bands and the check at 1 ps took
168 s of CPU at tt, 181 s at ss and 192 s at ff in the runs of doc/notes/model-lock-time.md, where
the six bands of the earlier sweep, held 2.8 ns a level, took about 30 s each at tt.

ngspice stopped on a time step too small exactly at the end of band 0's staircase at tt and at ff,
where the holds come out as whole multiples of the 4 ps step, so every staircase runs 0.1 ns and
half a step past its last reading.
