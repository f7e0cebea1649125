# Ring curve fit in the loop model

## What failed

The first cut of the model bench fitted each band's f(vctl) with a cubic through nine points from
0.15 to 0.55 V. On the starved ring the curve is S-shaped: the gain is small below 0.25 V, peaks near
0.32 V and collapses again above 0.45 V (band 0 at tt ran 1.49, 1.57, 1.92, 2.10 and 2.13 GHz at 0.15,
0.25, 0.35, 0.45 and 0.55 V). The cubic folded over inside the measured range, so the bench stopped
with "the fitted curve folds over".

## Cause

A low-order polynomial cannot follow a curve that flattens at both ends. Forcing one would also bend
Kvco near the ends of the control range, which is where the lock points of the end ratios sit.

## Fix

The model now passes a monotone cubic (PCHIP) through the measured points and takes Kvco from its
slope. It refuses points that do not rise with vctl and never extrapolates, so a lock point or a
preset start outside the measured range stops the bench instead of being guessed.
