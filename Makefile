CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps loop test unit rtl sim mash blocks signoff pending clean

all: loop

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore pytest numpy

loop: deps
	signoff sim signoff/pll.toml loop --corner $(CORNER)

sim:
	bench/sim.sh $(BENCH) $(CORNER)

mash:
	bench/sim.sh mash $(CORNER)

BLOCKS = bias bias_dc refbuf pfd cp cp_pulse div2 divq mmd calcnt vco_tran vco_drift

blocks:
	for bench in $(BLOCKS); do bench/sim.sh $$bench $(CORNER) || exit 1; done

unit: deps
	$(PYTHON) -m pytest -q tests

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/mash11_tb tb/mash11_tb.sv rtl/mash11.sv
	vvp -n build/rtl/mash11_tb

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run signoff/pll.toml

test: unit rtl pending signoff

clean:
	rm -rf build
