PYTHON ?= python3
GMID_BUILD := build/gmid
GMID_SWEEPS := $(GMID_BUILD)/sweep/index.json
GMID_TABLES := $(GMID_BUILD)/tables/index.json
GMID_RESISTORS := $(GMID_BUILD)/tables/resistors.json

.PHONY: gmid-tables sizes gmid-plots

gmid-tables: $(GMID_TABLES) $(GMID_RESISTORS)

$(GMID_SWEEPS): gmid/sweep.py
	$(PYTHON) -m gmid.sweep --out $(GMID_BUILD)/sweep

$(GMID_TABLES): $(GMID_SWEEPS) gmid/tables.py
	$(PYTHON) -m gmid.tables --sweep $(GMID_BUILD)/sweep --out $(GMID_BUILD)/tables

$(GMID_RESISTORS): gmid/resistors.py
	$(PYTHON) -m gmid.resistors --out $@

sizes: $(GMID_TABLES) $(GMID_RESISTORS)
	$(PYTHON) -m gmid.size --tables $(GMID_BUILD)/tables

gmid-plots: $(GMID_TABLES)
	$(PYTHON) -m gmid.plots --tables $(GMID_BUILD)/tables --out doc/img
