# buttress: integer-N core-clock PLL on ASAP7
CORNER ?= tt
JOBS ?= $(shell nproc)
BUILD := build
CMAKE_DIR := $(BUILD)/cmake
SIGNOFF_CONFIG := signoff/pll.toml

.PHONY: all tools test tables loop signoff clean plot-tools

all: tools rtl

include rtl/rtl.mk

tools:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)

test: tools
	$(CMAKE_DIR)/buttress_tests
	$(MAKE) --no-print-directory logic-test

# device tables at one corner of the limits file
tables: tools
	$(CMAKE_DIR)/tools/tables/pll_tables --limits signoff/pll.limits.toml --corner $(CORNER) --out $(BUILD)/tables/$(CORNER)

# main job: the whole transistor loop at one corner, with its lock transient plot
LOOP_RUN := $(BUILD)/signoff/pll.sim.loop/spec/loop/$(CORNER)
loop: all plot-tools
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	gnuplot -e "run='$(LOOP_RUN)'; out='doc/lock_transient_$(CORNER).png'; corner='$(CORNER)'" doc/plots/lock_transient.gp

# gnuplot is not on a fresh machine
plot-tools:
	@command -v gnuplot > /dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox > /dev/null; }

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf $(BUILD)
