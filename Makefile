# buttress: integer-N core-clock PLL on ASAP7
CORNER ?= tt
JOBS ?= $(shell nproc)
BUILD := build
CMAKE_DIR := $(BUILD)/cmake
SIGNOFF_CONFIG := signoff/pll.toml

.PHONY: all tools test tables loop signoff clean plot-tools tuning trim-table phase-noise

all: tools rtl

include rtl/rtl.mk
include tools/paramgen/paramgen.mk

tools:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)

test: tools
	$(CMAKE_DIR)/buttress_tests
	$(CMAKE_DIR)/tests/logic/bench/logic_bench_tests
	$(MAKE) --no-print-directory logic-test
	$(MAKE) --no-print-directory reset-test

# device tables at one corner of the limits file
tables: tools
	$(CMAKE_DIR)/tools/tables/pll_tables --limits signoff/pll.limits.toml --corner $(CORNER) --out $(BUILD)/tables/$(CORNER)

# main job: the whole transistor loop at one corner, with its lock transient plot
LOOP_RUN := $(BUILD)/signoff/pll.sim.loop/spec/loop/$(CORNER)
loop: all plot-tools
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	gnuplot -e "run='$(LOOP_RUN)'; out='doc/lock_transient_$(CORNER).png'; corner='$(CORNER)'" doc/plots/lock_transient.gp

# ring tuning curves at tt and 25 C, plotted; the run's curve file also feeds the trim table
RING_RUN := $(BUILD)/signoff/pll.sim.ring/spec/ring/tt_temp_25.0
tuning: tools plot-tools
	signoff sim $(SIGNOFF_CONFIG) ring --corner tt --at temp=25
	gnuplot -e "curves='$(RING_RUN)/ring_curves.txt'; out='doc/tuning_curves.png'; run='ring bench, tt, 25 C'" doc/plots/tuning.gp

# phase noise at 7 GHz by source from the model bench at tt, 25 C, plotted
NOISE_RUN := $(BUILD)/signoff/pll.sim.model/spec/model/tt_temp_25.0
phase-noise: all plot-tools
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --at temp=25
	gnuplot -e "table='$(NOISE_RUN)/phase_noise.txt'; out='doc/phase_noise.png'; run='model bench, tt, 25 C'" doc/plots/phase_noise.gp

# pump trim table from the committed tt curves (copy a new run's ring_curves.txt there first)
trim-table: tools
	$(CMAKE_DIR)/tools/trim/pll_trimgen tools/trim/ring_curves_tt.txt rtl/pll_trim_table.svh

# gnuplot is not on a fresh machine
plot-tools:
	@command -v gnuplot > /dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox > /dev/null; }

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf $(BUILD)
