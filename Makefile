PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock vco test scripts signoff pending plots

lock:
	$(SIGNOFF) sim signoff/pilqa.toml loop --corner tt

vco:
	$(SIGNOFF) sim signoff/pilqa.toml vco --corner tt

test: scripts
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

scripts:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plots.py
