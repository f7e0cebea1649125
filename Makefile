# bogen: per-tile clock PLL on ASAP7
PYTHON ?= python3
CORNER ?= tt

.PHONY: test pytest signoff loop bench sweep-pfdcp sweep-preset clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pll.toml

# one bench at one corner while designing: make bench BENCH=ring CORNER=ss
bench:
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# the loop bench at one corner, with the settling run plotted to doc/
loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) bench/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER)/settle doc/lock_$(CORNER).png "settling run at $(CORNER), ratio 15"

# full mismatch sweeps, recorded by hand in doc/ (too long for CI)
sweep-pfdcp:
	PFDCP_SEEDS=1-10 signoff sim signoff/pll.toml pfdcp --corner ss

sweep-preset:
	PRESET_SEEDS=1,2,3,4,5,6,7,8 PRESET_CONVERSIONS=all signoff sim signoff/pll.toml preset --corner $(CORNER)

clean:
	rm -rf build
