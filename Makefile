PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/refbuf.toml
BLOCK_CONFIGS := signoff/refbuf_ota.toml signoff/refbuf_kicker.toml signoff/refbuf_level.toml
MACRO_CONFIG := signoff/refbuf_macro.toml
PYTHON_EXE ?= python3
CROSSINGS := ss_cold_hv ff_hot_lv ss_passives_low ff_passives_high
CROSSING_BENCHES := loop settle noise pd frame wake powerup level hg

.DELETE_ON_ERROR:

.PHONY: all views typical test pytest signoff signoff-blocks signoff-macro signoff-schematic pending plots crossings clean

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

test: pytest seq-bench seq-smoke signoff-blocks signoff signoff-macro pending

pytest: gmid-tables layout
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run $(CONFIG)

# The whole macro, drawn and extracted, with the sequencer's cells as drawn
signoff-macro: views
	$(SIGNOFF) run $(MACRO_CONFIG)

# Each drawn block alone, with its own row. The figures printed beside the
# rows (VBT's speed-up, the release steps, the wiring on VBP, VBT and INP)
# come from each run's post log.
BLOCK_LOGS := build/signoff/refbuf_kicker/spec/kicker/*/post.log build/signoff/refbuf_level/spec/level_block/*/post.log

signoff-blocks: layout
	status=0; for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status
	@for log in $(BLOCK_LOGS); do \
	    test -s "$$log" || { echo "signoff-blocks: $$log is missing" >&2; exit 1; }; \
	    echo "$${log#build/signoff/}: $$(tr '\n' ' ' < $$log)"; \
	done

# CROSSINGS OF THE RANGES

# Run by hand, outside CI. The figures go to doc/design_notes.rst. Each entry
# is a configuration under sweeps/ and a bench of it.
CROSSING_RUNS := $(CROSSING_BENCHES:%=crossings:%) kicker_crossings:kicker level_crossings:level_block

crossings: views
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    for run in $(CROSSING_RUNS); do \
	        config=$${run%%:*}; bench=$${run#*:}; \
	        $(SIGNOFF) sim sweeps/$$config.toml $$bench --corner $$corner \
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
	$(PYTHON) sweeps/schematic_twin.py
	$(SIGNOFF) run build/schematic/refbuf_schematic.toml
