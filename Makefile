# bogen: per-tile clock PLL on ASAP7
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# the benches run under signoff as python3, so the venv goes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff loop noise bench fit wires sweep-pfdcp sweep-preset sweep-comparator lock-table datasheet clean

test: pytest signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	signoff run signoff/pll.toml

# one bench at one corner while designing: make bench BENCH=ring CORNER=ss
bench: $(VENV)/ready
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# the loop bench at one corner, with the settling run plotted to doc/
loop: $(VENV)/ready
	signoff sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) bench/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER)/settle doc/lock_$(CORNER).png "settling run at $(CORNER), ratio 15"

# the noise bench at tt, its phase noise by source plotted to doc/
noise: $(VENV)/ready
	signoff sim signoff/pll.toml noise --corner tt
	$(PYTHON) bench/plot_noise.py build/signoff/pll.sim.noise/spec/noise/tt doc/phase_noise_tt.png "phase noise at 3.75 GHz by source, tt, schematic, bench noise (estimate)"

# the fit at tt that the logic bench runs on, with the hash of the cells it was measured on
fit: $(VENV)/ready
	$(PYTHON) bench/model.py --write model/fit_tt.params

# every bench at every corner with the wire load at 1x and 2x, compared in doc/wire_loads.md; a missed
# row is a result here, so the report is written whatever signoff says, and fails only on a missing run
WIRE_BENCHES := preset pre ring div obuf pfdcp loop model noise
wires: $(VENV)/ready
	-signoff sim signoff/pll.toml $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=0.15e-15,0.30e-15 --out build/wires
	$(PYTHON) bench/wire_loads.py build/wires/spec doc/wire_loads.md --benches "$(WIRE_BENCHES)"

# lock time in both modes at every ratio and corner, into doc/lock_time.md and doc/lock_time.png, on
# the fits that bench model made in the last signoff run (or in LOCK_FITS, named by LOCK_SOURCE); with
# no fit there, bench model runs at the three corners first, one at a time
LOCK_FITS ?= build/signoff/pll/spec/model
LOCK_SOURCE ?= the signoff run in $(LOCK_FITS)
lock-table: $(VENV)/ready
	fits="$(LOCK_FITS)"; source="$(LOCK_SOURCE)"; \
	if [ ! -f "$$fits/tt/fit.params" ]; then \
		signoff sim signoff/pll.toml model --corner tt,ss,ff -j 1 --out build/lock_table/fits || exit 1; \
		fits=build/lock_table/fits/spec/model; source="a run of bench model at every corner by make lock-table"; \
	fi; \
	$(PYTHON) bench/lock_table.py "$$fits" --out build/lock_table/runs --source "$$source"

# doc/datasheet.md, doc/tuning_curves.png and the results between README.md's markers, from one
# signoff run: make datasheet REPORT=build/signoff/pll/report.json [COMMIT=the run's commit]
REPORT ?= build/signoff/pll/report.json
datasheet: $(VENV)/ready
	$(PYTHON) bench/datasheet.py $(REPORT) --readme README.md $(if $(COMMIT),--commit $(COMMIT))

# full mismatch sweeps, recorded by hand in doc/ (too long for CI)
sweep-pfdcp: $(VENV)/ready
	PFDCP_SEEDS=1-10 signoff sim signoff/pll.toml pfdcp --corner ss

sweep-preset: $(VENV)/ready
	PRESET_SEEDS=1,2,3,4,5,6,7,8 PRESET_CONVERSIONS=all PRESET_RELOCK=1 signoff sim signoff/pll.toml preset --corner $(CORNER)

# the comparator testbench over 30 mismatch seeds at one corner (doc/notes/fcmp-offset-storage.md)
COMPARATOR_SEEDS := $(shell seq -s, 1 30)
sweep-comparator: $(VENV)/ready
	$(PYTHON) bench/comparator.py --corner $(CORNER) --seeds $(COMPARATOR_SEEDS) --out build/comparator/$(CORNER)

# each block's bench once at every crossing of the ranges, outside CI, recorded in doc/crossings.md
CROSSINGS_OUT := build/crossings

.PHONY: crossings
crossings: $(VENV)/ready
	$(PYTHON) bench/crossings.py run --out $(CROSSINGS_OUT)
	$(PYTHON) bench/crossings.py record --out $(CROSSINGS_OUT) --doc doc/crossings.md

clean:
	rm -rf build
