CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps model model-params model-temperatures model-crossings plots loop loop-full logic drift test unit rtl sim mash blocks layout signoff pending divq-shares clean

all: model

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore pytest numpy

model: deps
	signoff sim signoff/pll.toml model --corner $(CORNER)

# Refit the committed model parameters from the block summaries of bench model at tt, ss and ff, by
# default those of the last sign-off run
MODEL_RUN ?= build/signoff/pll/spec/model
model-params:
	for corner in tt ss ff; do $(PYTHON) model/fit.py $(MODEL_RUN)/$$corner/blocks.json model/params/$$corner.txt || exit 1; done

model-temperatures: deps
	$(PYTHON) bench/model_temperatures.py

model-crossings: deps
	$(PYTHON) bench/model_crossings.py

# Remake the datasheet's plots from a sign-off run's bench folders
RUN ?= build/signoff/pll/spec
RUN_NAME ?= the sign-off run in $(RUN)
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore matplotlib
	$(PYTHON) doc/plots.py --run "$(RUN_NAME)" --vco $(RUN)/vco/tt --cold $(RUN)/model/tt/cold_12/cold_12.csv \
	  --settle $(RUN)/loop/tt --params $(RUN)/model/tt/params.txt

loop: deps
	signoff sim signoff/pll.toml loop --corner $(CORNER)

loop-full: deps layout
	$(PYTHON) bench/loop_full.py

logic:
	$(PYTHON) bench/logic.py

# Take the logic through the stock flow and keep its power figure
.PHONY: flow
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) bench/flow.py; status=$$?; \
	if [ -s build/flow/logic_power.txt ]; then cp build/flow/logic_power.txt flow/logic_power.txt; fi; \
	exit $$status

drift:
	$(PYTHON) bench/drift.py

sim:
	bench/sim.sh $(BENCH) $(CORNER)

mash:
	bench/sim.sh mash $(CORNER)

BLOCKS = bias bias_dc bias_temp refbuf pfd cp cp_pulse cp_trim force div2 divq mmd calcnt vco_tran

blocks:
	for bench in $(BLOCKS); do bench/sim.sh $$bench $(CORNER) || exit 1; done

# Run each block's shortest bench at tt and at the crossing corners
.PHONY: crossings
crossings: layout
	signoff run signoff/divq.toml --only drawn
	$(PYTHON) bench/crossings.py

unit: deps
	$(PYTHON) -m pytest -q tests

rtl:
	tb/run_rtl.sh

# Draw the quadrature divider from its script
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A

layout: build/layout/divq.gds

build/layout/divq.gds: layout/divq.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $(CURDIR)/layout/divq.tcl < /dev/null
	test -s $@

# Rank the quadrature divider's device groups by their share of the I/Q error, at ss unless
# CORNER is given on the command line, because the file's own CORNER default is tt
SHARES_CORNER = $(if $(filter file,$(origin CORNER)),ss,$(CORNER))
divq-shares: deps layout
	$(PYTHON) bench/divq_shares.py --corner $(SHARES_CORNER) $(if $(REUSE),--reuse) $(if $(SAMPLES),--samples $(SAMPLES)) $(if $(JOBS),--parallel $(JOBS))

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: layout
	signoff run signoff/divq.toml
	signoff run signoff/pll.toml

test: unit rtl pending signoff

clean:
	rm -rf build
