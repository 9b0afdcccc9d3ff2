# Auctra build and checks

SHELL := /bin/bash
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG ?= signoff/auctra.toml
BENCHES := ota bias clkgen settle stability supply offset corner response testbus slewtest startup passband ripple thd
BENCH ?= response
CORNER ?= tt
JOBS ?= $(shell nproc)
CROSSING_CONFIG := runs/crossings.toml
CROSSINGS := $(foreach process,ss ff,$(foreach supply,1v7 1v9,$(foreach temp,cold hot,$(foreach passives,low high,$(process)_$(supply)_$(temp)_$(passives)))))
CROSSING_BENCHES := testbus buslow bushigh clkgen stability bias
RIPPLE_CROSSINGS := ss_1v7_cold_low ss_1v7_cold_high ss_1v9_cold_low ss_1v9_cold_high
CROSSING_JOBS ?= 2

.PHONY: all setup build test logic layout picture typical sim crossings noise sensitivity flow datasheet check clean

all: build

# Install the tools that the checks use
setup:
	bash scripts/setup.sh

# Build the controller for d_cosim
build: build/ctrl.vvp

build/ctrl.vvp: rtl/auctra_ctrl.sv benches/lib/auctra_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# Run the controller's testbench and reset test in Icarus
logic:
	bash benches/logic.sh

# Draw the OTA core and extract it with its fingers merged
layout: build/layout/ota.gds build/layout/ota_merged.spice

build/layout/ota.gds: layout/ota.py
	$(LAYOUT_PYTHON) layout/ota.py $@

# Merge the extracted fingers, which cost simulation time one by one
build/layout/ota_merged.spice: build/layout/ota.gds layout/merge.py circuit/ota.spice
	signoff extract layout/extract.toml ota
	$(PYTHON) layout/merge.py build/extracted/ota.spice $@

# Render the layout picture of the design notes
picture: build/layout/ota.gds
	$(LAYOUT_PYTHON) layout/render.py $< doc/ota_layout.png

# Plot the datasheet's curves from the model and the last signoff run
# VALUES is the values.csv of the signoff run whose transistor figures are plotted, and RUN names it.
VALUES ?= build/signoff/auctra/spec/values.csv
RUN ?= make check
datasheet: build layout picture
	$(PYTHON) scripts/datasheet.py --values $(VALUES) --run "$(RUN)"

# Test the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Run every bench at the typical corner
typical: build
	@mkdir -p build/typical
	@echo "typical: running $(words $(BENCHES)) benches at tt, $(JOBS) at a time"
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} bash scripts/bench.sh {} tt build/typical
	@$(PYTHON) scripts/results.py build/typical $(BENCHES)

# Run one bench at one corner
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the other blocks' short benches at the crossings
# CI runs settle and ota at the crossings through signoff/crossings.toml, so they are left out here.
# Each bench takes its corners one after another, because two runs of one bench share a run folder.
crossings: build layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@echo "crossings: $(words $(CROSSING_BENCHES)) benches at $(words $(CROSSINGS)) corners, $(CROSSING_JOBS) runs at a time"
	@printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(CROSSING_JOBS) -I{} bash -c 'for corner in $(CROSSINGS); do \
		echo "crossings: {} at $$corner started"; \
		start=$$(date +%s); \
		signoff sim $(CROSSING_CONFIG) {} --corner $$corner --samples 0 > build/crossings/{}.$$corner.log 2>&1; \
		status=$$?; \
		echo "{} $$corner $$status" >> build/crossings/status.txt; \
		echo "crossings: {} at $$corner finished with status $$status after $$(( $$(date +%s) - start )) s"; \
	done'

	@# Run the ripple bench at the slow, cold crossings, where the switches' drive is weakest
	@echo "crossings: ripple at $(words $(RIPPLE_CROSSINGS)) corners, $(CROSSING_JOBS) runs at a time"
	@printf '%s\n' $(RIPPLE_CROSSINGS) | xargs -P $(CROSSING_JOBS) -I{} bash -c 'mkdir -p build/crossings/ripple.{}; \
		cp -r benches circuit layout measure model rtl runs signoff build/crossings/ripple.{}/; \
		mkdir -p build/crossings/ripple.{}/build; cp -r build/ctrl.vvp build/layout build/crossings/ripple.{}/build/; \
		echo "crossings: ripple at {} started"; \
		start=$$(date +%s); \
		(cd build/crossings/ripple.{} && signoff sim $(CROSSING_CONFIG) ripple --corner {} --samples 0) > build/crossings/ripple.{}.log 2>&1; \
		status=$$?; \
		echo "ripple {} $$status" >> build/crossings/status.txt; \
		echo "crossings: ripple at {} finished with status $$status after $$(( $$(date +%s) - start )) s"'

	@# Collect the row verdicts
	@grep -h '^row ' build/crossings/*.log | tee build/crossings/rows.txt
	@echo "crossings: $$(wc -l < build/crossings/rows.txt) rows, $$(grep -c ', missed' build/crossings/rows.txt) missed, logs in build/crossings"

	@# Fail on a run that gave no figure, since signoff sim exits 1 for a missed row and a void run alike
	@broken="$$(awk '$$3 > 1 {print $$1 "." $$2}' build/crossings/status.txt) $$(grep -L '^row ' build/crossings/*.log) $$(grep -l '^row .*, not measured' build/crossings/*.log)"; \
	if [ -n "$${broken// /}" ]; then echo "crossings: runs without figures: $$broken"; exit 1; fi

# Run the controller through the kit's OpenROAD flow
flow:
	bash flow/run.sh

# Build, test, then sign off every configuration
check: build test layout
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "check: signoff run $$config"; \
		signoff run $$config || exit 1; \
		$(PYTHON) scripts/runtimes.py build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done

clean:
	rm -rf build

# List the OTA's output noise by device, at tt in OTA2's network (CIRCUIT names another circuit folder)
noise:
	$(PYTHON) scripts/ota_noise.py $(if $(CIRCUIT),--circuit $(CIRCUIT))

# Tabulate the ratios against one sigma of each OTA and replica threshold
# CIRCUIT names another circuit folder, RUNS the runs at once, BENCHES the benches to run (settle,drive),
# MERGE an earlier changes.csv of the same circuit for the benches left out, OUT the output folder,
# and NOTE a sentence for the tables' introduction.
sensitivity:
	$(PYTHON) scripts/sensitivity.py $(if $(CIRCUIT),--circuit $(CIRCUIT)) $(if $(RUNS),--jobs $(RUNS)) \
		$(if $(BENCHES),--benches $(BENCHES)) $(if $(MERGE),--merge $(MERGE)) $(if $(OUT),--out $(OUT)) \
		$(if $(NOTE),--note "$(NOTE)")
