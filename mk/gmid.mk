PYTHON ?= python3
GMID_BUILD := build/gmid
GMID_SWEEPS := $(GMID_BUILD)/sweep/index.json
GMID_TABLES := $(GMID_BUILD)/tables/index.json

.PHONY: gmid-tables sizes gmid-plots

gmid-tables: $(GMID_TABLES)

$(GMID_SWEEPS): gmid/sweep.py
	$(PYTHON) -m gmid.sweep --out $(GMID_BUILD)/sweep

$(GMID_TABLES): $(GMID_SWEEPS) gmid/tables.py
	$(PYTHON) -m gmid.tables --sweep $(GMID_BUILD)/sweep --out $(GMID_BUILD)/tables

sizes: $(GMID_TABLES)
	$(PYTHON) -m gmid.size --tables $(GMID_BUILD)/tables

gmid-plots: $(GMID_TABLES)
	$(PYTHON) -m gmid.plots --tables $(GMID_BUILD)/tables --out doc/img
