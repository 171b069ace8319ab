CORNER ?= tt

.PHONY: all test sim

all:
	@echo "make: the closed loop is not built yet"

sim:
	bench/sim.sh $(BENCH) $(CORNER)

test:
	@echo "make test: nothing yet"
