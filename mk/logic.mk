# Calibration logic: d_cosim library, RTL benches and the OpenROAD flow

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_RTL := $(LOGIC_ROOT)/rtl/cal_sar.sv
LOGIC_COSIM_SO := $(LOGIC_BUILD)/cal_sar_cosim.so

# Yosys's abc hangs under a long TMPDIR, so every tool here gets /tmp.
export TMPDIR := /tmp

.PHONY: logic logic-cosim logic-test logic-flow logic-clean

logic: logic-cosim

logic-cosim: $(LOGIC_COSIM_SO)

# vlnggen names its output after the first *.v argument, so with .sv sources the library is plain .so
$(LOGIC_COSIM_SO): $(LOGIC_RTL) $(LOGIC_ROOT)/rtl/cal_sar_cosim.sv
	rm -rf $(LOGIC_BUILD)/vlnggen
	mkdir -p $(LOGIC_BUILD)/vlnggen
	cd $(LOGIC_BUILD)/vlnggen && ngspice vlnggen \
	    $(LOGIC_ROOT)/rtl/cal_sar_cosim.sv $(LOGIC_RTL)
	cp $(LOGIC_BUILD)/vlnggen/.so $@

# the reset test and the search bench, each of which must run and report zero
logic-test:
	mkdir -p $(LOGIC_BUILD)
	sh $(LOGIC_ROOT)/tests/logic/run_logic.sh > $(LOGIC_BUILD)/logic_test.log 2>&1 || \
	  { cat $(LOGIC_BUILD)/logic_test.log; exit 1; }
	cat $(LOGIC_BUILD)/logic_test.log
	grep -q '^unknown_outputs = 0$$' $(LOGIC_BUILD)/logic_test.log
	grep -q '^failures = 0$$' $(LOGIC_BUILD)/logic_test.log

logic-flow:
	sh $(LOGIC_ROOT)/scripts/flow.sh

logic-clean:
	rm -rf $(LOGIC_BUILD)
