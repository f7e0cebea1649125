# Two nodes that floated while their block was held

## Failure

At ff (-40 C) two nodes had no defined level while their block was off, and leakage of a few pA
was all that set them:

* vco_bias's tail, the node between the control device and its degeneration device. With the ring
  stopped, en is low and both devices are off. Between the two shunts of bench/oppoint.py it moved
  3.45 mV at tt and 17.9 mV at ff in the preset bench's replica sweep.
* pre's dx, the node between the two PMOS of the done NOR. While go is low, sh and sl are both held
  high, both PMOS are off and dx sat at about 475 mV at ff, set by leakage alone.

A first fix of the tail, a minimum PMOS to vdd gated by en, put the tail at vdd while stopped. The
ring decks at ff then lost their operating point at the bench's shunt, because the start from a
tail at vdd pulled vb through the control device's overlap, and the tie was taken out again
(3639c92).

## Fix

* The tail goes to vss through 10 MOhm (scaled with rscale). That is where it sits while the ring
  runs, and the resistor takes about 20 nA there, 0.05 % of the degeneration device's current.
* Ndxt, a one-fin NMOS gated by gob, pulls dx low while go is low. With go high it is off and the
  NOR is as before.

Both are in 86203d3. With them the tail moves under 1 mV between shunts in every deck of
doc/operating_points.md, and the preset bench's main-ring deck, which stopped at ff on seed 2
before the tail tie, converges at 1e11 and 1e12 on both seeds.
