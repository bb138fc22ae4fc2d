# Taprill: build, lane and tests

BUILD := build/cmake
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build unit lane signoff pending test sizing clean

all: build

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

unit: build
	ctest --test-dir $(BUILD) --output-on-failure

# the transistor lane at the typical corner only
lane: build
	signoff sim signoff/taprill.toml lane --corner tt

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: unit signoff pending

sizing:
	sizing/run.sh

clean:
	rm -rf build
