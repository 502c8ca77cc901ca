# OPENROAD FLOW

FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/refbuf_seq/base
FLOW_ODB := $(FLOW_RESULTS)/6_final.odb
FLOW_SPICE := $(FLOW_BUILD)/refbuf_seq.spice
FLOW_LVS := $(FLOW_BUILD)/refbuf_seq_lvs.spice
FLOW_START := $(FLOW_BUILD)/refbuf_seq_start.spice
FLOW_INPUTS := rtl/refbuf_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/pdn.tcl flow/pins.tcl

.PHONY: flow flow-check flow-home

flow: $(FLOW_SPICE) $(FLOW_LVS) $(FLOW_START)

flow-home:
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set (the stock OpenROAD flow, /opt/orfs/flow)" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: no OpenROAD flow Makefile in FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }

$(FLOW_ODB): $(FLOW_INPUTS) | flow-home
	bash flow/run.sh

$(FLOW_RESULTS)/6_final.v: $(FLOW_ODB)
	test -s $@

# ROUTED NETLIST FOR NGSPICE

$(FLOW_SPICE): $(FLOW_ODB) flow/spice_netlist.py signoff/refbuf.toml | flow-home
	$(PYTHON) flow/spice_netlist.py --output $@

# ROUTED NETLIST FOR LVS

$(FLOW_LVS): $(FLOW_ODB) flow/spice_netlist.py signoff/refbuf.toml | flow-home
	$(PYTHON) flow/spice_netlist.py --no-parasitics --output $@

# FLOP START STATES FOR THE POWER-UP BENCH

# The second file names the latch nodes as the kit's SPICE does, for the
# schematic twin.
FLOW_START_KIT := $(FLOW_BUILD)/refbuf_seq_start_kit.spice

$(FLOW_START): $(FLOW_SPICE) flow/start_state.py
	$(PYTHON) flow/start_state.py --netlist $< --output $@
	$(PYTHON) flow/start_state.py --netlist $< --output $(FLOW_START_KIT) --kit

# DRC, METAL5 AND TIMING

flow-check:
	bash flow/check.sh
