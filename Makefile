# Readout channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all rtl frame test check design-checks clean

all: rtl

# Sequencer for ngspice co-simulation
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Main job: three frames under the sequencer, CDS outputs and power
frame: all
	signoff sim signoff/readout.toml frame --corner $(CORNER)

# Measurement code
test:
	python3 -m pytest -q tests

# Tests, then sign-off of every configuration, then what is still open
check: all test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# Block checks at one corner
design-checks: all
	@for bench in check_tnetwork check_cds check_follower sequencer_check; do \
	  signoff sim benches/design.toml $$bench --corner $(CORNER) || exit 1; \
	done

clean:
	rm -rf build
