# bogen: per-tile clock PLL on ASAP7
PYTHON ?= python3
CORNER ?= tt

.PHONY: test pytest signoff loop bench clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pll.toml

# one bench at one corner while designing: make bench BENCH=ring CORNER=ss
bench:
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# the transistor loop at one corner, with the lock transient plotted to doc/
loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) bench/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER) doc/lock_$(CORNER).png "transistor loop at $(CORNER), ratio 15"

clean:
	rm -rf build
