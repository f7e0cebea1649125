# Flicker noise and the sensitivity's DC part

## What failed

The noise bench weighted each node's whole noise current, flicker included, by the mean square of
the impulse sensitivity over the cycle. That is right for white noise only.

## Cause

In the theory of Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE
Journal of Solid-State Circuits, 1998, section on cyclostationary noise) noise near DC reaches the
phase only through the DC part of the effective sensitivity, the sensitivity times the function by
which the bias modulates the noise. White noise is folded down from every harmonic and counts with
the mean square. For a device whose current noise at phase x is W(x) + F(x) / f, the phase rate has
the spectrum

    mean(h(x)^2 W(x)) + mean(h(x) sqrt(F(x)))^2 / f

and a ring output's sensitivity changes sign through the cycle, so its DC part is small. At tt
(66dd59b, schematic) p0's sensitivity had a DC part of 3.9e12 rad/C against an rms of 5.8e13 rad/C,
so flicker at p0 weighs 0.4 % of what the mean square gave it. The skip header's rail is the
opposite case (DC part 4.5e13 rad/C, rms 6.3e13 rad/C): the header tunes the ring, so its flicker
keeps about half its weight.

## Fix

Each device's spectrum from .noise is split into white + flicker / f by a least-squares fit, which
fails if it misses a point by more than 5 % (`noise.split_flicker`; BSIM-CMG's flicker falls as
1 / f with the kit's default exponent). The white part counts with the mean square of the device's
sensitivity, the flicker with the square of the DC part of the sensitivity times the square root of
its flicker, per device, since the devices' noise is uncorrelated. The bench prints which weighting
it uses. The pump's noise flows only during the reset pulse, a gate of duty d, so its white part
counts with d and its flicker with d squared. The pump's spectrum rises above about 100 MHz, so its
flicker is read below 30 MHz and its white part is the rest of its spectrum.

Weighting the flicker by the mean square instead, on the same run's sensitivities and spectra (tt,
4a5ce98), gives 2.81 ps for the ring cells (1.36 ps of it from the headers), a free-running ring at
-75.9 dBc/Hz at 1 MHz and rj_ps 4.19 ps; the DC part gives 2.34 ps (1.34 ps), -78.4 dBc/Hz and
3.89 ps.
