# Control logic, its co-simulation objects and its Icarus bench
BUILD ?= build
RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := rtl/pll_count.sv rtl/pll_lockdet.sv rtl/pll_ctrl.sv
COSIM_ADAPTER := benches/cosim/pll_ctrl_cosim.sv
LOGIC_BENCH := tests/logic/lockdet_tb.sv

.PHONY: rtl rtl-verilator logic-test cosim-smoke

rtl: $(RTL_BUILD)/pll_ctrl_cosim.vvp

$(RTL_BUILD)/pll_ctrl_cosim.vvp: $(RTL_SOURCES) $(COSIM_ADAPTER)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s pll_ctrl_cosim -o $@ $^

# vlnggen names the library after the first .v file it is given, so the
# adapter goes in as a .v copy and -sv keeps Verilator on SystemVerilog.
rtl-verilator: $(RTL_BUILD)/pll_ctrl_cosim.so

$(RTL_BUILD)/pll_ctrl_cosim.so: $(RTL_SOURCES) $(COSIM_ADAPTER)
	rm -rf $(RTL_BUILD)/verilator
	mkdir -p $(RTL_BUILD)/verilator
	cp $(COSIM_ADAPTER) $(RTL_BUILD)/verilator/pll_ctrl_cosim.v
	cd $(RTL_BUILD)/verilator && ngspice vlnggen -- -sv --top-module pll_ctrl_cosim \
	  $(abspath $(RTL_SOURCES)) pll_ctrl_cosim.v > vlnggen.log 2>&1
	mv $(RTL_BUILD)/verilator/pll_ctrl_cosim.so $@

$(RTL_BUILD)/lockdet_tb.vvp: $(RTL_SOURCES) $(LOGIC_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s lockdet_tb -o $@ $^

# The last line of the log must be the bench summary with no failure.
logic-test: $(RTL_BUILD)/lockdet_tb.vvp
	vvp -n $< > $(RTL_BUILD)/lockdet_tb.log; status=$$?; cat $(RTL_BUILD)/lockdet_tb.log; \
	  test $$status -eq 0 && tail -n 1 $(RTL_BUILD)/lockdet_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# The deck opens build/rtl/pll_ctrl_cosim.vvp, so it runs from the top directory.
cosim-smoke: $(RTL_BUILD)/pll_ctrl_cosim.vvp
	ngspice -b benches/cosim/smoke.sp > $(RTL_BUILD)/smoke.log 2>&1; status=$$?; \
	  grep -E '^smoke: ' $(RTL_BUILD)/smoke.log; \
	  test $$status -eq 0 && grep -q '^smoke: PASS$$' $(RTL_BUILD)/smoke.log
