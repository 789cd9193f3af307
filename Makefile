# reissuesynth build and test targets
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/reissuesynth.toml

.PHONY: all deps lock test plots signoff clean

all: test

deps: build/.deps

build/.deps: requirements.txt
	@for tool in ngspice iverilog vvp $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# the locked loop at typical, integer and fractional
lock: deps
	$(SIGNOFF) sim $(CONFIG) lock_int --corner tt
	$(SIGNOFF) sim $(CONFIG) lock_frac --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# plots from the last tt runs of the ring and lock_frac benches
plots: deps
	$(PYTHON) bench/ring/plot.py build/signoff/reissuesynth.sim.ring/spec/ring/tt/bands.csv \
	  --title "Ring bands, tt 1.8 V 27 C (schematic)" --output doc/plots/ring_tuning.png
	$(PYTHON) bench/loop/plot.py build/signoff/reissuesynth.sim.lock_frac/spec/lock_frac/tt/loop.txt \
	  doc/plots/lock_transient.png "Lock at 10.25, tt, transistor loop run"

signoff: deps
	$(SIGNOFF) run -j $(shell nproc) $(CONFIG)

clean:
	rm -rf build
