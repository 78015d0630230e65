# PONAR: capacitor-free 1.2 V LDO for SKY130

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REGULATOR := signoff/ponar.toml
BLOCK_CONFIGS := $(filter-out $(REGULATOR),$(CONFIGS))
BENCHES := function loop load_step dc dropout psr quiescent startup enable step_zero line_step model
JOBS ?= $(shell nproc)

.PHONY: all typical check test signoff pending layout model devices sweep crossings slew_margin datasheet times clean

all: typical

# every bench once at the typical corner
typical: layout model
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/ponar.toml $$bench --corner tt -j $(JOBS) --out build/typical/$$bench || exit 1; \
	done

# the pending list is printed whatever the verdict
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run on one core each beside the regulator's, whose last runs
# and faults leave cores idle. Their logs are printed once the regulator's run is done.
signoff: layout model
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config -j 1 > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	echo "== signoff run $(REGULATOR) ($$(date +%T))"; \
	$(SIGNOFF) run $(REGULATOR) -j $(JOBS) || status=1; \
	for entry in $$pids; do \
		config=$${entry#*:}; name=$$(basename $$config .toml); \
		wait $${entry%%:*} || status=1; \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	echo "== signoff done ($$(date +%T))"; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the drawn blocks, build/gds/CELL.gds
layout:
	@for script in layout/ponar_*.py; do $(LAYOUT_PYTHON) $$script || exit 1; done

# the Verilog-A loop, build/model/ponar.osdi
model: build/model/ponar.osdi

build/model/ponar.osdi: model/ponar.va
	@mkdir -p $(@D)
	openvaf $< -o $@

devices: model
	$(PYTHON) scripts/device_sheet.py

sweep: model
	$(PYTHON) scripts/sweep_compensation.py

# every bench at the corner crossings, outside CI
crossings: layout model
	$(PYTHON) scripts/crossings.py

# phase margin with and without the slew-enhancement path, outside CI
slew_margin: layout model
	$(PYTHON) scripts/slew_margin.py

# datasheet plots and generated tables in doc/, about 25 minutes on 3 cores. The results table
# is read from the last signoff run of each configuration, so make signoff comes first.
datasheet: layout model
	$(PYTHON) scripts/datasheet.py
	$(PYTHON) scripts/model_sweeps.py
	$(PYTHON) scripts/datasheet_results.py

# every bench timed at each corner, one bench at a time, outside CI
times: layout model
	$(PYTHON) scripts/bench_times.py

clean:
	rm -rf build
