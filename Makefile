# reissuesynth build and test targets
PYTHON ?= python3
# the kit tools' Python, which has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/reissuesynth.toml

.PHONY: all deps lock test plots signoff clean model model-tests layout flow datasheet porting porting-doc

all: test

deps: build/.deps

build/.deps: requirements.txt
	@for tool in ngspice iverilog vvp verilator magic netgen klayout openroad yosys $(CXX) $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# the locked loop at typical, integer and fractional
lock: deps layout
	$(SIGNOFF) sim $(CONFIG) lock_int --corner tt
	$(SIGNOFF) sim $(CONFIG) lock_frac --corner tt

test: deps model model-tests
	$(PYTHON) -m pytest -q tests

# plots from the last tt runs of the ring, lock_frac and model benches, and the drawn ring
plots: deps layout
	$(PYTHON) bench/ring/plot.py build/signoff/reissuesynth.sim.ring/spec/ring/tt/bands.csv \
	  --title "Ring bands, tt 1.8 V 27 C (extracted)" --output doc/plots/ring_tuning.png
	$(PYTHON_EXE) bench/ring/layout_plot.py build/layout/ring.gds doc/plots/ring_layout.png
	$(PYTHON) bench/loop/plot.py build/signoff/reissuesynth.sim.lock_frac/spec/lock_frac/tt/loop.txt \
	  doc/plots/lock_transient.png "Lock at 10.25, tt, transistor loop run"
	$(PYTHON) bench/model/plot.py build/signoff/reissuesynth.sim.model/spec/model/tt doc/plots/phase_noise.png \
	  "Ring phase noise by source at 10.25, tt (loop model with estimated device noise, extracted ring)"

# the logic through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh build/flow

signoff: deps model layout
	$(SIGNOFF) run -j $(shell nproc) $(CONFIG)

# doc/datasheet.md from a whole sign-off run, named by RUN="clean-clone CI run of <commit>";
# DATASHEET_FROM points it at another run's build folder; power by block comes from
# signoff sim of power_blocks at tt (POWER_LOG, named by POWER_RUN)
DATASHEET_FROM ?= build/signoff/reissuesynth

datasheet: deps
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="..."'; exit 1; }
	@test -n "$(POWER_RUN)" || { echo 'name the power_blocks run: POWER_RUN="..."'; exit 1; }
	$(PYTHON) doc/datasheet.py $(DATASHEET_FROM) --run "$(RUN)" --power-run "$(POWER_RUN)" $(if $(POWER_LOG),--power-log $(POWER_LOG))

# the porting comparison at tt on the model bench's fit, which it makes first if
# it is missing; not part of CI
porting: deps model layout
	$(PYTHON) bench/porting/run.py

# the porting report's tables from the last make porting
porting-doc:
	$(PYTHON) bench/porting/tables.py doc/porting.md

# the loop model around the Verilated logic
MODEL_FLAGS := -std=c++17 -O2
MODEL_SOURCES := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.h)
RTL := $(wildcard rtl/*.sv)
MASH_MODEL := build/model/mash/Vmash11__ALL.a
LOOP_SOURCES := model/fit.cpp model/blocks.cpp model/loop.cpp model/ring_spectrum.cpp model/mash.cpp

model: build/model/synth_model build/model/test_loop

# mash11 on its own, under its own prefix, for the preset case
$(MASH_MODEL): rtl/mash11.sv
	mkdir -p build/model
	verilator --cc --build -j 2 --top-module mash11 --prefix Vmash11 -Mdir build/model/mash \
	  -CFLAGS "$(MODEL_FLAGS)" rtl/mash11.sv

build/model/synth_model: model/main.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(RTL) $(MASH_MODEL)
	mkdir -p build/model
	verilator --cc --exe --build -j 2 --top-module synth_ctrl -Mdir build/model/obj \
	  -CFLAGS "$(MODEL_FLAGS) -I$(CURDIR)/model -I$(CURDIR)/build/model/mash" \
	  -o synth_model \
	  $(RTL) $(abspath model/main.cpp $(MODEL_SOURCES) $(MASH_MODEL))
	cp build/model/obj/synth_model $@

build/model/test_loop: model/tests/test_loop.cpp model/tests/check.h $(LOOP_SOURCES) $(MODEL_HEADERS)
	mkdir -p build/model
	$(CXX) $(MODEL_FLAGS) -Imodel -o $@ model/tests/test_loop.cpp $(LOOP_SOURCES)

model-tests: build/model/test_measure

build/model/test_measure: model/tests/test_measure.cpp model/tests/check.h model/measure.cpp model/measure.h model/fit.h
	mkdir -p build/model
	$(CXX) $(MODEL_FLAGS) -Imodel -o $@ model/tests/test_measure.cpp model/measure.cpp

# the ring's layout, drawn by Magic from the kit's generators; Magic exits 0
# after a script error, so the GDS is removed first and must come back
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring.gds build/layout/ring.spice

build/layout/ring.gds: layout/ring.tcl
	rm -rf $@ build/layout/flat
	mkdir -p build/layout
	LAYOUT_BUILD=build/layout $(MAGIC) layout/ring.tcl </dev/null
	test -s $@ && test -s build/layout/flat/ring.mag

# our own extraction, which the sign-off matches against the schematic
build/layout/ring.spice: build/layout/ring.gds layout/extract.tcl
	rm -f $@
	LAYOUT_BUILD=build/layout $(MAGIC) layout/extract.tcl </dev/null
	grep -q '^.subckt ring vdda vss vctrl ibias range1 range0 cap7' $@

clean:
	rm -rf build
