# Readout channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

# Post scripts and tests run on the project's own Python packages
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv rtl layout pictures frame test check design-checks crossings clean

all: venv rtl layout

# Python packages that the project imports
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Sequencer for ngspice co-simulation
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Channel model frames under the sequencer
MODEL_SOURCES := model/tb_frame.sv model/channel.sv rtl/sequencer.sv
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_RUNS := build/model/bench

.PHONY: model model-bench model-records

model: build/model/tb_frame.vvp

build/model/tb_frame.vvp: $(MODEL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# Model bench at every corner, one run folder each under build/model
model-bench: all
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/readout.toml model --corner $$corner -j 1 --out $(MODEL_RUNS).$$corner || exit 1; \
	done

# Model records, with the parameters of the bench's run at CORNER
model-records: model model-bench
	$(PYTHON) -m readout.model_records transfer --vvp build/model/tb_frame.vvp \
	  --params $(MODEL_RUNS).$(CORNER)/spec/model/$(CORNER)/model_params.txt --out build/model/transfer.csv
	$(PYTHON) -m readout.model_records n_int --vvp build/model/tb_frame.vvp \
	  --params $(MODEL_RUNS).$(CORNER)/spec/model/$(CORNER)/model_params.txt --out build/model/n_int.csv
	$(PYTHON) -m readout.model_records corners --vvp build/model/tb_frame.vvp \
	  --runs $(MODEL_RUNS) --out build/model/corners.csv

# Sequencer testbench around the channel model, its reset test, and its OpenROAD flow
.PHONY: sequencer-bench reset-test flow

sequencer-bench: venv
	$(PYTHON) -m readout.sequencer_bench

reset-test: venv
	$(PYTHON) -m readout.sequencer_bench --only tb_reset

flow: venv
	bash flow/run.sh

# Drawn cores, each script in a folder of its own because Magic writes its generated cells there
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -n 30 build/layout/$*/magic.log; echo "no GDS from $<"; exit 1; }
	cp build/layout/$*/$*.gds $@

# Layout pictures for doc/, drawn with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
pictures: layout
	@for cell in $(LAYOUTS); do \
	  $(KLAYOUT_PYTHON) layout/render.py build/layout/$$cell.gds doc/$${cell}_layout.png --width 800 || exit 1; \
	done

# Main job: three frames under the sequencer, CDS outputs and power
frame: all
	signoff sim signoff/readout.toml frame --corner $(CORNER)

# Measurement code
test: venv
	$(PYTHON) -m pytest -q tests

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
	@for bench in check_tnetwork coupling check_cds check_follower sequencer_check; do \
	  signoff sim benches/design.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Benches at every crossing corner, one signoff sim each, kept under build/crossings
# The OTA and the T-network are simulated as extracted from their layouts. A bench that fails
# does not stop the others, and the summary then fails on its missing runs.
CROSSING_JOBS ?= 3
MISMATCH_BENCHES := gain
MISMATCH_SAMPLES := 20

crossings: venv rtl layout
	@start=$$(date +%s); failed=; \
	corners=$$(sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p;}' benches/crossings.toml | paste -sd, -); \
	benches=$$(sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p;}' benches/crossings.toml); \
	rm -rf build/crossings; mkdir -p build/crossings; \
	for bench in $$benches; do \
	  samples=; \
	  case " $(MISMATCH_BENCHES) " in *" $$bench "*) samples="--samples $(MISMATCH_SAMPLES)";; esac; \
	  echo "== $$bench at $$corners $$samples"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corners $$samples -j $(CROSSING_JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 \
	    || { failed="$$failed $$bench"; echo "== $$bench failed"; }; \
	  cat build/crossings/$$bench.txt; \
	done; \
	$(PYTHON) -m readout.crossings build/crossings --corners $$corners \
	  --csv build/crossings/summary.csv --rst build/crossings/summary.rst || failed="$$failed summary"; \
	echo "== make crossings took $$(( $$(date +%s) - start )) s"; \
	[ -z "$$failed" ] || { echo "== failed:$$failed"; exit 1; }

# Dark and 20 pA frames at tt and 27 C, rerun with gear and trap and with the MIM series
# resistors at 10 Ohm, at 1 kOhm and left out, outside CI
.PHONY: convergence

convergence: all
	@start=$$(date +%s); \
	signoff sim signoff/readout.toml dark signal --corner tt --at temp=27 -j 2 --out build/convergence/decks \
	  && $(PYTHON) -m readout.convergence build/convergence/decks --out build/convergence -j 2; \
	status=$$?; \
	echo "== make convergence took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Datasheet noise budget at tt and ss_hot, then its plots
# The model's transfer and n_int records come from build/model; plots fails while they are missing.
.PHONY: noise-budget plots

noise-budget: venv layout
	signoff sim benches/design.toml noise_budget --corner tt,ss_hot -j 2 --out build/noise_budget

plots: venv
	$(PYTHON) -m readout.plots --run build/noise_budget/spec/noise_budget/tt --model build/model --out doc

clean:
	rm -rf build
