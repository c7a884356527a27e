# ustboost build and checks

PYTHON ?= python3
CORES ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT := build/signoff/ustboost.sim.boost

.PHONY: all deps gds layout sim check test signoff logic flow codes latch opcheck crossings wwl-cap datasheet controller-path clean

all: check

# Python packages that the project imports
deps:
	@echo "deps: installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk

# drawn row and array, and their picture
gds: deps
	$(PYTHON) layout/boost_row.py build/gds/boost_row.gds
	$(PYTHON) layout/rf_array.py build/gds/rf_array.gds

layout: gds
	klayout -zz -r layout/plot_boost_row.py

# one boosted write at the typical corner, with a plot
sim: gds
	signoff sim signoff/ustboost.toml boost --corner tt --at vdd=1.2
	$(PYTHON) scripts/plot_write.py $(SIM_OUT)/spec/boost/tt_vdd_1.2/waves.txt build/sim.png
	@echo "sim: plot in build/sim.png"

test: deps
	@echo "test: measurement and model tests"
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config -j $(CORES); \
	done

check: test signoff
	@echo "check: pending items"
	@cat signoff/pending

# controller testbench in Icarus, and the stock OpenROAD flow on the controller in build/flow
logic:
	$(PYTHON) scripts/logic_bench.py

flow:
	$(PYTHON) scripts/flow.py

# controller path in ngspice at the Liberty corners and at 1.20 V, outside CI
controller-path:
	$(SIM) controller_path --corner ss_cold --at vdd=1.28,1.2 --out build/controller_path/slow
	$(SIM) controller_path --corner ff_hot --at temp=-40 --at vdd=1.95 --out build/controller_path/fast_liberty
	$(SIM) controller_path --corner ff_hot --at vdd=1.2 --out build/controller_path/fast_1v2

# code range, recorded outside CI: writes at ss_cold at the longest code pairs, and the shortest codes at sf_hot in collapse-only mode
CODE_PAIRS := 3_4 2_5 1_6 0_7 3_5 2_6 1_7 3_6 3_7 2_7
codes:
	@mkdir -p build/codes
	@for pair in $(CODE_PAIRS); do \
	  t1=$${pair%_*}; t2=$${pair#*_}; \
	  echo "codes: T1 = $$t1, T2 = $$t2 at ss_cold"; \
	  signoff sim signoff/ustboost.toml codes --corner ss_cold --at vdd=1.2 \
	    --at t1_code0=$$((t1 & 1)) --at t1_code1=$$((t1 >> 1 & 1)) \
	    --at t2_code0=$$((t2 & 1)) --at t2_code1=$$((t2 >> 1 & 1)) --at t2_code2=$$((t2 >> 2 & 1)) \
	    --out build/codes/t$$pair > build/codes/t$$pair.log 2>&1 || echo "codes: T1 = $$t1, T2 = $$t2 failed, see build/codes/t$$pair.log"; \
	  grep -o "end_margin_ns=[-0-9.e]*\|errors=[0-9]*" build/codes/t$$pair.log | tr '\n' ' '; echo; \
	done
	signoff sim signoff/ustboost.toml codes --corner sf_hot --at vdd=1.8 --at t1_code0=0 --at t1_code1=0 --at t2_code0=0 --at t2_code1=0 --at t2_code2=0

# input setup and hold at three corners, recorded outside CI
latch: deps
	$(PYTHON) scripts/latch_sweep.py

# WWL capacitance and one boosted write at tt and 1.20 V, drawn row extracted against its schematic
wwl-cap: gds
	signoff sim signoff/ustboost.toml wwl_cap boost --corner tt --at vdd=1.2 --out build/wwl_cap/extracted
	signoff sim signoff/ustboost.toml wwl_cap boost --corner tt --at vdd=1.2 --schematic --out build/wwl_cap/schematic

# corner crossings that the supply and temperature ranges allow, recorded outside CI
CROSSINGS := rw_ss_cold_1v8 rw_ff_hot_1v2 boost_ff_hot_1v2 boost_ss_hot boost_ff_cold \
             rw_fs_hot_1v8 rw_sf_cold_1v2 droop_sf_hot_1v5
SIM = signoff sim signoff/ustboost.toml

crossings: $(addprefix build/crossings/,$(addsuffix .log,$(CROSSINGS)))
	@echo "crossings: results"
	@for case in $(CROSSINGS); do echo "== $$case"; grep -E "^(row |[a-z]+ [a-z_]+ )" build/crossings/$$case.log; done

build/crossings/%.log:
	@mkdir -p build/crossings
	@echo "crossings: $*"
	@$(SIM) $(CASE_$*) --out build/crossings/$* > $@ 2>&1 || echo "crossings: $* missed a row or failed a run, see $@"

CASE_rw_ss_cold_1v8 = rw --corner ss_cold --at vdd=1.8
CASE_rw_ff_hot_1v2 = rw --corner ff_hot --at vdd=1.2
CASE_boost_ff_hot_1v2 = boost --corner ff_hot --at vdd=1.2
CASE_boost_ss_hot = boost --corner ss_cold --at temp=125 --at vdd=1.2,1.5,1.8 -j 3
CASE_boost_ff_cold = boost --corner ff_hot --at temp=-40 --at vdd=1.2,1.5,1.8 -j 3
CASE_rw_fs_hot_1v8 = rw --corner fs_cold --at temp=125 --at vdd=1.8
CASE_rw_sf_cold_1v2 = rw --corner sf_hot --at temp=-40 --at vdd=1.2
CASE_droop_sf_hot_1v5 = droop --corner sf_hot --at vdd=1.5

# idle-state operating point against ngspice's own at every corner, recorded outside CI
opcheck:
	$(PYTHON) scripts/op_check.py

clean:
	rm -rf build spec

# datasheet runs and plots, outside CI; the overshoot plot reads the last make signoff and the failure
# plot the model runs of the last make signoff
DATASHEET := build/datasheet
REVISION = $(shell git rev-parse --short HEAD)
MODE_AT_boost =
MODE_AT_collapse = --at boost_level=0
MODE_AT_off = --at boost_level=0 --at sic_level=0
POWERUP_POINTS := ss_cold:1.2 tt:1.5 ff_hot:1.8 sf_hot:1.8

datasheet: deps
	@mkdir -p $(DATASHEET)
	@for mode in boost collapse off; do \
	  echo "datasheet: write in mode $$mode at tt, 1.20 V"; \
	  $(SIM) mc --corner tt --samples 0 --at vdd=1.2 $(MODE_AT_boost) $$(case $$mode in collapse) echo "$(MODE_AT_collapse)";; off) echo "$(MODE_AT_off)";; esac) \
	    --out $(DATASHEET)/mode_$$mode > $(DATASHEET)/mode_$$mode.log 2>&1 || { cat $(DATASHEET)/mode_$$mode.log; exit 1; }; \
	done
	@for point in $(POWERUP_POINTS); do \
	  corner=$${point%:*}; vdd=$${point#*:}; \
	  echo "datasheet: power-up at $$corner, $$vdd V"; \
	  $(SIM) powerup --corner $$corner --at vdd=$$vdd --out $(DATASHEET)/powerup_$$corner > $(DATASHEET)/powerup_$$corner.log 2>&1 || { cat $(DATASHEET)/powerup_$$corner.log; exit 1; }; \
	  grep "^powerup" $(DATASHEET)/powerup_$$corner.log; \
	  echo "datasheet: idle current at $$corner, $$vdd V"; \
	  $(SIM) idle --corner $$corner --at vdd=$$vdd --out $(DATASHEET)/idle_$$corner > $(DATASHEET)/idle_$$corner.log 2>&1 || { cat $(DATASHEET)/idle_$$corner.log; exit 1; }; \
	  grep "^idle" $(DATASHEET)/idle_$$corner.log; \
	done
	$(PYTHON) scripts/plot_modes.py $(DATASHEET)/mode_boost/spec/mc/*/waves.txt $(DATASHEET)/mode_collapse/spec/mc/*/waves.txt \
	  $(DATASHEET)/mode_off/spec/mc/*/waves.txt "mc bench, tt, commit $(REVISION)" doc/modes_tt_1v2.png
	$(PYTHON) scripts/plot_overshoot.py "boost bench in make signoff, commit $(REVISION)" doc/overshoot_vs_vdd.png build/signoff/ustboost/spec
	$(PYTHON) scripts/plot_failure.py build/signoff/ustboost/spec/model/tt_vdd_1.2/fail_probability.csv 3.07e-7 \
	  "tt, 1.20 V, model bench in make signoff, commit $(REVISION)" doc/model_failure_tt.png
