# Ring frequency spread over corners

## What failed

With an ideal fixed capacitor on every phase, a band ran at 0.60 of its tt frequency at ss and at
1.75 of it at ff. Covering 2.0 to 3.9 GHz at every corner, with every target 5 % inside a converter
window, then needed about 6.6x of range at tt. With 1.4x per band and a 3-bit bank that left band
overlaps under 10 %.

## Cause

The kit's drive current alone moves a loaded ring by 0.70x to 1.42x between ss and ff. An ideal
capacitor adds the 20 % spread of cscale in the same direction, because slow devices come with 1.2 x
the capacitance.

## Fix

The fixed load is now the gate capacitance of a 10-fin, 168 nm n and p pair on each phase, which
does not move with cscale. Only the band capacitors still do. The fastest band now spans 0.82x to
1.15x of its tt frequency over corners, and the slowest band, whose load is mostly bank capacitors,
0.65x to 1.55x. The band bank was resized for a total ratio of about 3.3, and the band width raised
to about 1.6x by a smaller floor current, so that the steps stay well inside the band width.
