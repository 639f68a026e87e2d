# Control logic, its co-simulation objects and its Icarus benches
BUILD ?= build
RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := rtl/pll_count.sv rtl/pll_lockdet.sv rtl/pll_regs.sv rtl/pll_trim.sv \
  rtl/pll_bandsearch.sv rtl/pll_seq.sv rtl/pll_ctrl.sv
RTL_INCLUDES := rtl/pll_trim_table.svh
COSIM_ADAPTER := benches/cosim/pll_ctrl_cosim.sv
COSIM_BUILD := benches/cosim/build.sh
LOGIC_BENCH := tests/logic/lockdet_tb.sv
SEQUENCE_BENCH := tests/logic/seq_tb.sv
RESET_BENCH := tests/logic/reset_tb.sv

.PHONY: rtl rtl-verilator logic-test reset-test cosim-smoke

# The smoke deck's codes: N = 28, band 8 and trim 16 forced, so that its check
# does not move when the trim table is regenerated.
rtl: $(RTL_BUILD)/pll_ctrl_cosim.vvp

$(RTL_BUILD)/pll_ctrl_cosim.vvp: $(RTL_SOURCES) $(RTL_INCLUDES) $(COSIM_ADAPTER) $(COSIM_BUILD)
	bash $(COSIM_BUILD) $@ 3 8 16

# vlnggen names the library after the first .v file it is given, so the
# adapter goes in as a .v copy and -sv keeps Verilator on SystemVerilog.
rtl-verilator: $(RTL_BUILD)/pll_ctrl_cosim.so

$(RTL_BUILD)/pll_ctrl_cosim.so: $(RTL_SOURCES) $(RTL_INCLUDES) $(COSIM_ADAPTER)
	rm -rf $(RTL_BUILD)/verilator
	mkdir -p $(RTL_BUILD)/verilator
	cp $(COSIM_ADAPTER) $(RTL_BUILD)/verilator/pll_ctrl_cosim.v
	cd $(RTL_BUILD)/verilator && ngspice vlnggen -- -sv --top-module pll_ctrl_cosim -I$(abspath rtl) \
	  $(abspath $(RTL_SOURCES)) pll_ctrl_cosim.v > vlnggen.log 2>&1
	mv $(RTL_BUILD)/verilator/pll_ctrl_cosim.so $@

$(RTL_BUILD)/lockdet_tb.vvp: $(RTL_SOURCES) $(RTL_INCLUDES) $(LOGIC_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -I rtl -s lockdet_tb -o $@ $(RTL_SOURCES) $(LOGIC_BENCH)

$(RTL_BUILD)/seq_tb.vvp: $(RTL_SOURCES) $(RTL_INCLUDES) $(SEQUENCE_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -I rtl -s seq_tb -o $@ $(RTL_SOURCES) $(SEQUENCE_BENCH)

$(RTL_BUILD)/reset_tb.vvp: $(RTL_SOURCES) $(RTL_INCLUDES) $(RESET_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -I rtl -s reset_tb -o $@ $(RTL_SOURCES) $(RESET_BENCH)

# The last line of each log must be the bench summary with no failure.
logic-test: $(RTL_BUILD)/lockdet_tb.vvp $(RTL_BUILD)/seq_tb.vvp
	for bench in lockdet_tb seq_tb; do \
	  vvp -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log; status=$$?; cat $(RTL_BUILD)/$$bench.log; \
	  test $$status -eq 0 && tail -n 1 $(RTL_BUILD)/$$bench.log | grep -Eq '^[0-9]+ passed, 0 failed$$' || exit 1; \
	done

# The log must hold exactly one count of unknown output bits, zero, and end
# with the bench summary with no failure.
reset-test: $(RTL_BUILD)/reset_tb.vvp
	vvp -n $< > $(RTL_BUILD)/reset_tb.log; status=$$?; cat $(RTL_BUILD)/reset_tb.log; \
	  test $$status -eq 0 && test "$$(grep -c '^unknown_outputs = ' $(RTL_BUILD)/reset_tb.log)" -eq 1 \
	  && grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/reset_tb.log \
	  && tail -n 1 $(RTL_BUILD)/reset_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# The deck opens build/rtl/pll_ctrl_cosim.vvp, so it runs from the top directory.
cosim-smoke: $(RTL_BUILD)/pll_ctrl_cosim.vvp
	ngspice -b benches/cosim/smoke.sp > $(RTL_BUILD)/smoke.log 2>&1; status=$$?; \
	  grep -E '^smoke: ' $(RTL_BUILD)/smoke.log; \
	  test $$status -eq 0 && grep -q '^smoke: PASS$$' $(RTL_BUILD)/smoke.log
