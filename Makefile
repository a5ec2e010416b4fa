# urbsar build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim test check signoff crossings datasheet-plots clean

all: deps rtl-cosim rtl-gates build/offset_harness.vvp layout extracted

# Python packages of the measurements
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest klayout

include rtl/rtl.mk
include layout/layout.mk
include layout/rules.mk
include flow/flow.mk

# offset testbench harness around the controller
build/offset_harness.vvp: benches/offset_harness.sv rtl/sar_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -s offset_cosim -o $@ $^

# convert a ramp and a sine at tt, printing each code as the controller gives it
SIM_RUN := build/signoff/urbsar.sim.convert/spec/convert/tt
sim: all
	@echo "signoff sim signoff/urbsar.toml convert --corner tt takes about 15 minutes of one core."
	@echo "The calibration comes first (about 3 minutes), then 24 codes, each printed as it is given."
	@rm -rf build/signoff/urbsar.sim.convert build/sim.log
	@signoff sim signoff/urbsar.toml convert --corner tt > build/sim.log 2>&1 & run=$$!; \
	while [ ! -f $(SIM_RUN)/codes.log ] && kill -0 $$run 2>/dev/null; do sleep 2; done; \
	if [ -f $(SIM_RUN)/codes.log ]; then tail -n +1 -f --pid=$$run $(SIM_RUN)/codes.log; fi; \
	wait $$run; status=$$?; cat build/sim.log; \
	[ $$status -eq 0 ] && cat $(SIM_RUN)/post.log; exit $$status

# unit tests of the measurements, the controller testbench and the own rule checks
test: all
	$(PYTHON) -m pytest -q tests/python
	$(MAKE) rtl-test rtl-gate-test rules

# sign-off of every configuration
# The drawn cells' configurations run in two chains, each one after another on one core, beside
# the converter's, whose longest benches set the wall time, each into a log of its own that is
# printed at the end. The converter's takes three quarters of the cores of a machine of eight or
# more: with every core busy, each run took about 45 % more CPU time than alone, with three
# quarters of them about 20 % (design notes).
CELL_CONFIGS := $(filter-out signoff/urbsar.toml,$(CONFIGS))
CHAIN_ONE := $(filter signoff/rdac.toml signoff/cdac.toml,$(CELL_CONFIGS))
CHAIN_TWO := $(filter-out $(CHAIN_ONE),$(CELL_CONFIGS))
URBSAR_CORES := $(shell n=$$(nproc); if [ $$n -ge 8 ]; then echo $$((n * 3 / 4)); else echo $$n; fi)

signoff: all
	@mkdir -p build/logs
	@for chain in "$(CHAIN_ONE)" "$(CHAIN_TWO)"; do \
	  ( for config in $$chain; do \
	      name=$$(basename $$config .toml); \
	      signoff run -j 1 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    done ) & \
	  echo "signoff run $$chain, one after another on one core (logs in build/logs)"; \
	done; \
	echo "signoff run -j $(URBSAR_CORES) signoff/urbsar.toml"; \
	signoff run -j $(URBSAR_CORES) signoff/urbsar.toml; status=$$?; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config:"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

check: test signoff

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_hot,ff_hot_low,ss_cold_fast_passives,ff_cold_slow_passives
crossings: all
	signoff sim signoff/crossings/urbsar.toml dac_settle ron startup comparator_char \
	  --corner $(CROSSINGS) -j $(shell nproc) --out build/crossings

# datasheet curves from the last sign-off run, outside CI
datasheet-plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) scripts/datasheet_plots.py build/signoff/urbsar/spec --out doc

clean:
	rm -rf build
