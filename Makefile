# ustboost build and checks

PYTHON ?= python3
CORES ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT := build/signoff/ustboost.sim.boost

.PHONY: all deps sim check test signoff codes latch opcheck clean

all: check

# Python packages that the project imports
deps:
	@echo "deps: installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# one boosted write at the typical corner, with a plot
sim: deps
	signoff sim signoff/ustboost.toml boost --corner tt --at vdd=1.2
	$(PYTHON) scripts/plot_write.py $(SIM_OUT)/spec/boost/tt_vdd_1.2/waves.txt build/sim.png
	@echo "sim: plot in build/sim.png"

test: deps
	@echo "test: measurement and model tests"
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config -j $(CORES); \
	done

check: test signoff
	@echo "check: pending items"
	@cat signoff/pending

# code range checks, recorded outside CI: the longest codes at ss_cold, the shortest at sf_hot in collapse-only mode
codes:
	signoff sim signoff/ustboost.toml codes --corner ss_cold --at vdd=1.2
	signoff sim signoff/ustboost.toml codes --corner sf_hot --at vdd=1.8 --at t1_code0=0 --at t1_code1=0 --at t2_code0=0 --at t2_code1=0 --at t2_code2=0

# input setup and hold at three corners, recorded outside CI
latch: deps
	$(PYTHON) scripts/latch_sweep.py

# idle-state operating point against ngspice's own at every corner, recorded outside CI
opcheck:
	$(PYTHON) scripts/op_check.py

clean:
	rm -rf build spec
