# SEQUENCER

SEQ_BUILD := build/seq
SEQ_RTL := rtl/refbuf_seq_cosim.sv rtl/refbuf_seq.sv
SEQ_COSIM := $(SEQ_BUILD)/refbuf_seq_cosim.so

.PHONY: seq-cosim seq-bench seq-smoke

# CO-SIMULATION LIBRARY

seq-cosim: $(SEQ_COSIM)

# vlnggen names its output after the first .v source, so .sv sources give a
# bare ".so" and "_obj_dir". It is run in a folder of its own and the
# library renamed. ngspice exits 0 even when the build fails, so the output
# is tested for.
$(SEQ_COSIM): $(SEQ_RTL)
	rm -rf $(SEQ_BUILD)/vlnggen $@
	mkdir -p $(SEQ_BUILD)/vlnggen
	cd $(SEQ_BUILD)/vlnggen && \
	    ngspice vlnggen -- --top-module refbuf_seq_cosim $(abspath $(SEQ_RTL))
	test -f $(SEQ_BUILD)/vlnggen/.so
	mv $(SEQ_BUILD)/vlnggen/.so $@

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
# $PDK_ROOT and $ROOT written out.
seq-smoke: seq-cosim
	test -n "$(PDK_ROOT)" || { echo "seq-smoke: PDK_ROOT is not set" >&2; exit 1; }
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g' \
	    tests/seq/cosim_smoke.sp > $(SEQ_BUILD)/cosim_smoke.sp
	timeout 600 ngspice -b $(SEQ_BUILD)/cosim_smoke.sp > $(SEQ_BUILD)/cosim_smoke.log 2>&1 || \
	    { cat $(SEQ_BUILD)/cosim_smoke.log; exit 1; }
	grep -E '^[a-z_]+ += |FAIL|^failures = |^cosim smoke: ' $(SEQ_BUILD)/cosim_smoke.log
	grep -q '^cosim smoke: pass$$' $(SEQ_BUILD)/cosim_smoke.log
