# SEQUENCER

SEQ_BUILD := build/seq
SEQ_WRAPPER := rtl/refbuf_seq_cosim.sv
SEQ_RTL := $(SEQ_WRAPPER) rtl/refbuf_seq.sv
SEQ_NETLIST ?= build/flow/results/sky130hd/refbuf_seq/base/6_final.v
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SEQ_BUILD)/sky130_fd_sc_hd_cells.v
SEQ_COSIM := $(SEQ_BUILD)/refbuf_seq_cosim.so
SEQ_RTL_COSIM := $(SEQ_BUILD)/refbuf_seq_rtl_cosim.so
VLNGGEN_FLAGS := -j 1 --x-initial unique --x-assign unique

.PHONY: seq-cosim seq-bench seq-smoke seq-smoke-gates seq-smoke-rtl

# CO-SIMULATION LIBRARIES

seq-cosim: $(SEQ_COSIM) $(SEQ_RTL_COSIM)

# The cells are modelled from the typical Liberty, not from the kit's Verilog.
# Verilator turns the kit's flop primitives into blocking assignments, so in a
# zero-delay netlist a flop that feeds another flop directly (sync[0] to
# sync[1]) passes its new value on at the same edge and the wake comes one
# clock early. Delays on primitive instances are dropped, so UNIT_DELAY does
# not help. Cells without a Liberty function (the clock gates) are left out.
$(SEQ_CELLS): $(SEQ_LIBERTY)
	mkdir -p $(SEQ_BUILD)
	yosys -q -p 'read_liberty -ignore_miss_func $<; write_verilog -noattr $@'

# vlnggen names its output after the first .v source, which gives a bare
# ".so" for the RTL. Each library is built in a folder of its own and
# renamed. ngspice exits 0 even when the build fails, so the output is
# tested for. The routed netlist leaves unused cell outputs open (conb LO),
# which Verilator would otherwise stop on as PINMISSING.
define vlnggen
rm -rf $(1) $@
mkdir -p $(1)
cd $(1) && ngspice vlnggen -- $(VLNGGEN_FLAGS) $(4) --top-module refbuf_seq_cosim $(abspath $(2))
test -f $(1)/$(3)
mv $(1)/$(3) $@
endef

$(SEQ_COSIM): $(SEQ_NETLIST) $(SEQ_WRAPPER) $(SEQ_CELLS)
	$(call vlnggen,$(SEQ_BUILD)/gates,$^,$(basename $(notdir $(SEQ_NETLIST))).so,-Wno-PINMISSING)

$(SEQ_RTL_COSIM): $(SEQ_RTL)
	$(call vlnggen,$(SEQ_BUILD)/rtl,$^,.so)

# LOGIC BENCH

seq-bench:
	mkdir -p $(SEQ_BUILD)
	bash tests/seq/run_bench.sh > $(SEQ_BUILD)/run_bench.out || \
	    { cat $(SEQ_BUILD)/run_bench.out; exit 1; }
	cat $(SEQ_BUILD)/run_bench.out
	test "$$(tail -n 2 $(SEQ_BUILD)/run_bench.out)" = \
	    "$$(printf 'failures = 0\nunknown_outputs = 0')"

# CO-SIMULATION SMOKE TEST

# ngspice does not expand environment variables, so the deck is copied with
# $PDK_ROOT and $ROOT written out and pointed at the library under test.
define cosim_smoke
test -n "$(PDK_ROOT)" || { echo "seq-smoke: PDK_ROOT is not set" >&2; exit 1; }
sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g' \
    -e 's|/build/seq/refbuf_seq_cosim\.so"|/$(1)"|' \
    tests/seq/cosim_smoke.sp > $(SEQ_BUILD)/cosim_smoke_$(2).sp
grep -q 'simulation="$(CURDIR)/$(1)"' $(SEQ_BUILD)/cosim_smoke_$(2).sp
timeout 600 ngspice -b $(SEQ_BUILD)/cosim_smoke_$(2).sp > $(SEQ_BUILD)/cosim_smoke_$(2).log 2>&1 || \
    { cat $(SEQ_BUILD)/cosim_smoke_$(2).log; exit 1; }
grep -E '^[a-z_]+ += |FAIL|^failures = |^cosim smoke: ' $(SEQ_BUILD)/cosim_smoke_$(2).log
grep -q '^cosim smoke: pass$$' $(SEQ_BUILD)/cosim_smoke_$(2).log
endef

seq-smoke-gates: $(SEQ_COSIM)
	$(call cosim_smoke,$<,gates)

seq-smoke-rtl: $(SEQ_RTL_COSIM)
	$(call cosim_smoke,$<,rtl)

# The netlist has no delays, so both libraries must give the same figures.
seq-smoke: seq-smoke-gates seq-smoke-rtl
	grep -E '^[a-z_]+ += ' $(SEQ_BUILD)/cosim_smoke_gates.log > $(SEQ_BUILD)/cosim_smoke_gates.figures
	grep -E '^[a-z_]+ += ' $(SEQ_BUILD)/cosim_smoke_rtl.log > $(SEQ_BUILD)/cosim_smoke_rtl.figures
	test -s $(SEQ_BUILD)/cosim_smoke_rtl.figures
	diff $(SEQ_BUILD)/cosim_smoke_rtl.figures $(SEQ_BUILD)/cosim_smoke_gates.figures
	@echo "seq-smoke: gate-level and RTL figures agree"
