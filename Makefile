# Taprill: build, lane and tests

BUILD := build/cmake
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build unit lane delay crossed signoff pending test sizing clean rtl-lint rtl-test layout flow

all: build

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

unit: build
	ctest --test-dir $(BUILD) --output-on-failure

# the transistor lane at the typical corner only
lane: build
	signoff sim signoff/taprill.toml lane --corner tt

# every code of both fine delay lines at one corner, outside CI (5000 to 8000 CPU-s a corner)
CORNER ?= tt
delay: build
	signoff sim benches/delay.toml delay --corner $(CORNER)

# the blocks' shortest benches at the crossed corners, outside CI; table in doc/crossed_corners.rst
CROSSED := slow_cold fast_hot slow_fast_passives fast_slow_passives
CROSSED_DECKS := dq_term vref_gen dqs_rx ctle_step gate gate_missing dqs_delay demux4
comma := ,
empty :=
space := $(empty) $(empty)
# A row missed at a crossing is a result to record, so the decks still run after it; the target
# then fails.
crossed: build
	status=0; \
	signoff sim benches/crossed.toml ctle slicer strobe_buf gate_switch gate_trim gate_flush --corner $(subst $(space),$(comma),$(CROSSED)) --samples 0 -j $(JOBS) --out build/signoff/crossed || status=1; \
	(for deck in $(CROSSED_DECKS); do for corner in $(CROSSED); do echo $$deck $$corner; done; done; \
	 echo dqs_delay fast_hot_high) | xargs -P $(JOBS) -L 1 benches/crossed_decks.sh || status=1; \
	exit $$status

# the slicer pair's GDS, and the schematic that LVS reads (analog/slicer_pair.spice less its cw_ wire estimates)
PYTHON_EXE ?= python3
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/slicer_pair.py build/layout/slicer_pair.gds
	grep -v '^cw_' analog/slicer_pair.spice > build/layout/slicer_pair.spice

# every configuration runs, side by side, each into its own log; the target prints the logs
# and fails if any run failed
signoff: build layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: unit signoff pending

sizing:
	sizing/run.sh

clean:
	rm -rf build

# the logic: Verilator lint of taprill_top, then a Yosys synthesis that must map no latch
RTL_SOURCES := rtl/taprill_pkg.sv $(filter-out rtl/taprill_pkg.sv,$(sort $(wildcard rtl/*.sv)))

rtl-lint:
	verilator --lint-only -Wall --top-module taprill_top $(RTL_SOURCES)
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_SOURCES); synth -top taprill_top; select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR* ; stat" > /dev/null
	@echo "rtl-lint: Verilator clean, Yosys mapped taprill_top with no latch"

# the logic's unit benches under Verilator
rtl-test:
	tb/unit.sh

# the logic through the stock ORFS flow, timed at slow and fast (not in CI: routing takes over an hour)
flow:
	signoff sim flow/flow.toml flow
