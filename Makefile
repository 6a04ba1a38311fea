PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock vco mismatch test scripts signoff pending plots layout extract flow

lock:
	$(SIGNOFF) sim signoff/pilqa.toml loop --corner tt

vco:
	$(SIGNOFF) sim signoff/pilqa.toml vco --corner tt

flow:
	$(PYTHON) benches/flow.py

mismatch:
	@status=0; \
	for corner in ss ff; do \
		$(SIGNOFF) sim signoff/pilqa.toml pump --corner $$corner --samples 20 --out build/signoff/mismatch_$$corner || status=1; \
	done; \
	exit $$status

test: extract scripts
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/vco_core.py

# the loop's benches simulate the extracted core with its fingers merged, which keeps every wiring capacitor
extract: layout
	$(SIGNOFF) extract signoff/pilqa_vco.toml vco_core --out build/signoff/extract --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice build/pex/vco_core.spice

scripts:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

plots: layout
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/plot_layout.py
