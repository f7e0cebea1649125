# Output buffer bench at ss with R and C low

## What failed

At the ss_rc_low crossing (ss, 0.665 V, 125 C, rscale = cscale = 0.8) bench obuf stopped with
"ck270: no pulse after the gate opened at 1.53231e-08 s", so the gate_pulse row was not measured
there (doc/crossings.md, run of `make crossings`). The other three crossings passed, with the
narrowest pulse at 129.8 to 132.8 ps.

## Cause

The buffer does open. We read the gate run's waveform (obuf_gate.txt of that run) and measured, for
every gate opening, the time to the first rising edge of each output. The last opening is at
15.333 ns and the bench resets the buffers 800 ps later (RESET_AFTER). ck0 rose 608 ps after the
opening, but ck270 rose 805 ps after it, 5 ps after the reset edge and before the reset had reached
the output, so the bench's count of rising edges between the opening and the reset found none.

The worst opening latency over all openings and outputs was 805 ps at ss_rc_low, 796 ps at ss_cold,
788 ps at ff_hot_low and 767 ps at ff_rc_high, with the ring at 3.72 to 3.75 GHz in each. That is
about three ring periods, while the bench's timing assumes that the synchroniser and enable chain
finish within two and a quarter periods of a gate edge. So the bench passes at the other crossings by
4 to 33 ps only, and which offset lands last decides whether it fails. These latencies come from a
short reading of the saved waveforms, not from a bench figure.

## Fix

The bench now resets the buffers four ring periods after the last gate edge (RESET_PERIODS), about
1.07 ns at 3.75 GHz. `signoff sim signoff/pll.toml obuf --corner ss --at rscale=0.8 --at cscale=0.8`
then ran to its end on the cells of that time (schematic): narrowest pulse 122.67 ps, no reset
error, 58.5 s of CPU. The other crossings were not run again.
