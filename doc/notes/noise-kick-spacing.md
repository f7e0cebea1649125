# Kick spacing and the measured period

## What failed

The noise bench placed its 20 kicks 5.05 nominal periods apart (5 periods of 266.67 ps at
3.75 GHz and a twentieth more), so that they would walk once through the cycle. The ring never runs
at exactly the nominal period. On main (8b901a9) it ran at 265.79 ps at the kick run's 2 ps step,
0.33 % fast, so each kick advanced 0.067 of a cycle instead of 0.05 and the 20 kicks covered 1.33
cycles, the first third twice. A ring 0.9 % slow would advance 0.005 of a cycle a kick, and the 20
kicks would span less than a tenth of the cycle. Nothing checked where the kicks landed.

## Cause

The spacing came from the target frequency, and the frequency of the band's curve (gear at 4 ps)
differs from the kick run's (trap at 1 ps) by up to about 1 %, and from the run's own start by more.

## Fix

The bench runs the ring once without kicks, at the kick run's step and at the same vctl, and reads
the period from it. The kicks are spaced from that period, and every group of kicks fails when the
largest gap between neighbouring phases, as measured from the kicked run's own edges, is over 1.5
times the mean gap (`noise.check_spread`).

The first version read the period 2.5 to 3.4 ns after the start. At tt (4a5ce98) that gave 265.55 ps
against 265.73 ps seen by the kicks, and the check stopped the run on a gap of 1.74. The free run
then read the period from 3.4 ns with the kicks from 4 ns, which passed at tt (gaps 1.25, 1.19 and
1.16) and at ff (1.02 and less), but at ss the period still rose from 265.32 ps to 265.67 ps after
4 ns, and the check stopped the run on a gap of 2.33. The ring slows by about 0.5 % over its first
6 ns at ss, 0.13 % at tt and 0.02 % at ff (in the band that holds 3.75 GHz, 7 at ss, 6 at tt and 4 at
ff, periods read from the same runs).
The free run now reads the period from 6.0 ns to 7.1 ns and the kicks start at 6.5 ns. On 66dd59b
the largest gaps of the three nodes' main kicks (p0, main rail, skip rail) were 1.03, 1.01 and 1.01
of the mean at tt, 1.16, 1.07 and 1.07 at ss and 1.02, 1.00 and 1.00 at ff.

The free run also gives the bias points at which each device's .noise is taken, 20 of them evenly
spread over one cycle, without any kick disturbing them.
