# PONAR: capacitor-free 1.2 V LDO for SKY130

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function loop load_step dc dropout psr quiescent startup
JOBS ?= $(shell nproc)

.PHONY: all typical check test signoff pending devices sweep clean

all: typical

# every bench once at the typical corner
typical:
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/ponar.toml $$bench --corner tt -j $(JOBS) --out build/typical/$$bench || exit 1; \
	done

# the pending list is printed whatever the verdict
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

devices:
	$(PYTHON) scripts/device_sheet.py

sweep:
	$(PYTHON) scripts/sweep_compensation.py

clean:
	rm -rf build
