PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/refbuf.toml

.PHONY: all views typical test pytest signoff pending plots clean

all: views typical

include mk/gmid.mk
include mk/seq.mk

# VIEWS

views: seq-cosim gmid-tables

# WHOLE CIRCUIT AT TYPICAL

typical: seq-cosim
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

# TESTS

test: pytest seq-bench seq-smoke signoff pending

pytest: gmid-tables
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# DATASHEET PLOTS

# Reads the runs of the last `make signoff`.
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
