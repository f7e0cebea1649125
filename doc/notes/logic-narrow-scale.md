# Logic bench: the narrow cases on a faster fit

## What failed

The logic bench's narrow and refused_calibration cases slow the ring and the replicas in every band
by a fixed 0.70, so that ratio 15 cannot calibrate and only it sets cal_fail. On the fit made after
the junction geometry (model/fit_tt.params of 5d8e973), band 7 at V5 runs at 5.50 GHz, and 0.70 of
that is 3.85 GHz, above ratio 15's 3.75 GHz. Calibration then succeeded, and the bench failed
both cases with 4 failures each in the signoff run of 0a03c1f. On the earlier fit the same factor
left band 7 at V5 at 3.72 GHz, only 0.8 % under the target.

## Fix

The two cases now scale the rings so that band 7 at V5 falls halfway between the targets of ratios
14 and 15 (3.625 GHz), computed from the fit in force, so the case keeps about 3.4 % on either side
whatever the fit. On the present fit the factor is 0.659, and the bench gives 0 failures
(`signoff sim signoff/pll.toml logic --corner tt`, 69 s of CPU).
