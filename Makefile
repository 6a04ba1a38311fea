PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock vco mismatch test scripts signoff pending plots layout

lock:
	$(SIGNOFF) sim signoff/pilqa.toml loop --corner tt

vco:
	$(SIGNOFF) sim signoff/pilqa.toml vco --corner tt

mismatch:
	@status=0; \
	for corner in ss ff; do \
		$(SIGNOFF) sim signoff/pilqa.toml pump --corner $$corner --samples 20 --out build/signoff/mismatch_$$corner || status=1; \
	done; \
	exit $$status

test: layout scripts
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/vco_core.py

scripts:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

plots: layout
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/plot_layout.py
