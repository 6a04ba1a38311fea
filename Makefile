PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock vco divider mismatch crossings coil pull test scripts signoff pending plots layout extract flow

lock:
	$(SIGNOFF) sim signoff/pilqa.toml loop --corner tt

vco:
	$(SIGNOFF) sim signoff/pilqa.toml vco --corner tt

divider:
	$(SIGNOFF) sim signoff/pilqa.toml divider --corner tt

flow:
	$(PYTHON) benches/flow.py

# signoff exits non-zero on a missed row as well as on a failed bench, so the spread is read whatever it returns
mismatch:
	@status=0; \
	for corner in ss ff; do \
		$(SIGNOFF) sim signoff/pilqa.toml pump --corner $$corner --samples 20 --out build/signoff/pump_mismatch_$$corner || status=1; \
		$(SIGNOFF) sim signoff/pilqa.toml iq --corner $$corner --samples 20 --out build/signoff/iq_mismatch_$$corner || status=1; \
	done; \
	$(PYTHON) benches/iq_spread.py build/signoff/iq_mismatch_ss build/signoff/iq_mismatch_ff || status=1; \
	exit $$status

# crossings of process, supply, temperature and passives that CI does not run, each bench once
CROSSINGS := ss_cold ff_hot ff_rhigh ss_rlow
CROSSING_RUNS := $(foreach bench,pump iq divider,$(foreach corner,$(CROSSINGS),$(bench)_$(corner))) \
	$(foreach corner,$(CROSSINGS),loop_$(corner))

# signoff exits non-zero on a missed row as well as on a failed bench, so the table script tells them apart
crossings: extract
	@mkdir -p build/crossings
	@for run in $(CROSSING_RUNS); do \
		bench=$${run%%_*}; corner=$${run#*_}; \
		echo "$$bench at $$corner"; \
		$(SIGNOFF) sim signoff/crossings/pilqa_crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$run > build/crossings/$$run.txt 2>&1; \
	done
	$(PYTHON) benches/crossings.py $(foreach run,$(CROSSING_RUNS),build/crossings/$(run).txt)

# the coil with the kit's top-metal temperature coefficients, on a copy of the tree
coil: extract
	$(PYTHON) benches/coil_metal.py build/coil_metal/tree
	@for bench in vco iq; do \
		echo "$$bench at ss with the warm coil"; \
		(cd build/coil_metal/tree && $(SIGNOFF) sim signoff/pilqa.toml $$bench --corner ss --samples 0 \
			--out ../$${bench}_ss > ../$${bench}_ss.txt 2>&1); \
	done
	$(PYTHON) benches/crossings.py build/coil_metal/vco_ss.txt build/coil_metal/iq_ss.txt

pull: extract
	$(SIGNOFF) sim signoff/crossings/pilqa_crossings.toml pull --corner tt --out build/pull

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
