# Controller builds

RTL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_BUILD := $(RTL_ROOT)/build
RTL_RUN   := $(RTL_BUILD)/ctl

CONTROLLER_SOURCES := $(RTL_ROOT)/rtl/sar_ctrl.sv
COSIM_SOURCES      := $(RTL_ROOT)/rtl/sar_ctrl_cosim.sv $(CONTROLLER_SOURCES)

REPLAY_BENCH := $(RTL_ROOT)/benches/ctrl_replay.sv

.PHONY: rtl-cosim rtl-test rtl-gates rtl-gate-test rtl-smoke

# Build the d_cosim object
rtl-cosim: $(RTL_BUILD)/sar_ctrl.vvp

$(RTL_BUILD)/sar_ctrl.vvp: $(COSIM_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $(COSIM_SOURCES)

# Run the testbench
rtl-test:
	$(RTL_ROOT)/tests/rtl/run.sh

# Synthesise onto kit cells
rtl-gates: $(RTL_BUILD)/sar_ctrl_gates.spice $(RTL_BUILD)/sar_ctrl_gates.state $(RTL_BUILD)/ctrl_replay.vvp

$(RTL_BUILD)/sar_ctrl_gates.v: $(CONTROLLER_SOURCES) $(RTL_ROOT)/scripts/synth_ctrl.tcl
	@mkdir -p $(RTL_RUN)
	cd $(RTL_ROOT) && yosys -q -l $(RTL_RUN)/synth.log -c scripts/synth_ctrl.tcl

$(RTL_BUILD)/sar_ctrl_gates.spice: $(RTL_BUILD)/sar_ctrl_gates.v $(RTL_ROOT)/scripts/gates_to_spice.py
	python3 $(RTL_ROOT)/scripts/gates_to_spice.py $< $@

# Match the storage cells to the RTL registers
$(RTL_BUILD)/sar_ctrl_gates.state: $(RTL_BUILD)/sar_ctrl_gates.v $(CONTROLLER_SOURCES) $(REPLAY_BENCH) \
		$(RTL_ROOT)/scripts/ctrl_state_map.py $(RTL_ROOT)/urbsar/ctrlstate.py
	python3 $(RTL_ROOT)/scripts/ctrl_state_map.py $< $(CONTROLLER_SOURCES) $(REPLAY_BENCH) $@

# Build the RTL replay for the power bench
$(RTL_BUILD)/ctrl_replay.vvp: $(REPLAY_BENCH) $(CONTROLLER_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s ctrl_replay -o $@ $^

# Run the testbench on the gates
rtl-gate-test: $(RTL_BUILD)/sar_ctrl_gates.v
	$(RTL_ROOT)/tests/rtl/run.sh gates

# Prove d_cosim in ngspice
rtl-smoke: $(RTL_BUILD)/sar_ctrl.vvp
	$(RTL_ROOT)/scripts/cosim_smoke.sh
