PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/refbuf.toml
CORE_CONFIG := signoff/refbuf_ota.toml
PYTHON_EXE ?= python3
CROSSINGS := ss_cold_hv ff_hot_lv ss_passives_low ff_passives_high
CROSSING_BENCHES := loop settle noise pd frame wake powerup level hg

.PHONY: all views typical test pytest signoff signoff-core signoff-schematic pending plots crossings clean

all: views typical

include mk/gmid.mk
include mk/seq.mk
include mk/flow.mk
include mk/layout.mk

# VIEWS

views: flow seq-cosim gmid-tables layout

# WHOLE CIRCUIT AT TYPICAL

typical: flow seq-cosim layout
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

# TESTS

test: pytest seq-bench seq-smoke signoff-core signoff pending

pytest: gmid-tables
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run $(CONFIG)

signoff-core: layout
	$(SIGNOFF) run $(CORE_CONFIG)

# CROSSINGS OF THE RANGES

# Run by hand, outside CI. The figures go to doc/design_notes.rst.
crossings: views
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1 || \
	            echo "$$bench $$corner: signoff sim failed, see build/crossings/$$bench.$$corner.log"; \
	        grep -E "^(row|$$bench) " build/crossings/$$bench.$$corner.log || true; \
	    done; \
	done

pending:
	@echo "signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty: every row, cell and fault is built and met)"; fi

# DATASHEET PLOTS

# Reads the runs of the last `make signoff`.
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# SCHEMATIC TWIN

# The same rows on the OTA's schematic, for the README's schematic column.
# Run by hand.
signoff-schematic: views
	$(PYTHON) signoff/schematic_twin.py
	$(SIGNOFF) run build/schematic/refbuf_schematic.toml
