#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
cd "$(dirname "$0")/.."

RESULTS=build/flow/results/sky130hd/refbuf_seq/base
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# A signoff run works in its own folder
WORK=${SIGNOFF_DIR:-build/flow/check}

fail() {
    echo "flow check: $*" >&2
    exit 1
}

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    test -s "$RESULTS/$file" || fail "$RESULTS/$file is missing, run flow/run.sh first"
done
mkdir -p "$WORK"

# DRC

# The final database is checked again by the detailed router's own checker,
# because fill cells are placed after the router wrote its last report.
cat > "$WORK/drc.tcl" <<'TCL'
if {[catch {
    read_db $::env(RESULTS)/6_final.odb
    drt::check_drc -output_file $::env(WORK)/drc.rpt
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category eq "NULL"} {
        error "no DRC marker category in the database"
    }
    puts "drc markers [$category getMarkerCount]"
} message]} {
    puts stderr $message
    exit 1
}
TCL
RESULTS=$RESULTS WORK=$WORK timeout 600 \
    openroad -no_splash -threads 2 -exit "$WORK/drc.tcl" > "$WORK/drc.log" 2>&1 ||
    fail "openroad DRC check failed, see $WORK/drc.log"
test -f "$WORK/drc.rpt" || fail "no DRC report from openroad"
drc=$(sed -n 's/^drc markers \([0-9][0-9]*\)$/\1/p' "$WORK/drc.log")
[[ $drc =~ ^[0-9]+$ ]] || fail "no DRC count in $WORK/drc.log"
listed=$(grep -c '^violation type:' "$WORK/drc.rpt" || true)
[[ $listed == "$drc" ]] || fail "$drc DRC markers but $listed violations in $WORK/drc.rpt"

# NO METAL5

# The block is placed inside the drawn macro, whose met5 belongs to the
# integrator's grid.
python3 layout/metals.py --gds "$RESULTS/6_final.gds" > "$WORK/met5.log" 2>&1 ||
    fail "met5 or via4 in $RESULTS/6_final.gds, or the stream can't be read, see $WORK/met5.log"
cat "$WORK/met5.log"

# TIMING

cat > "$WORK/timing.tcl" <<'TCL'
if {[catch {
    read_liberty $::env(LIB_FILE)
    read_verilog $::env(RESULTS)/6_final.v
    link_design refbuf_seq
    read_sdc flow/constraint.sdc
    set_propagated_clock [all_clocks]
    read_spef $::env(RESULTS)/6_final.spef
    report_parasitic_annotation -report_unannotated
    foreach type {-cell_delay -net_delay} {
        set_timing_derate -early $type 0.95
        set_timing_derate -late $type 1.05
    }
    report_checks -path_delay min_max -fields {slew cap fanout}
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} message]} {
    puts stderr $message
    exit 1
}
TCL

# Each corner is timed in its own OpenSTA session, so that no corner's clock
# latency leaks into another's checks.
setup=
hold=
for corner in slow fast; do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(sed -n "s|^export $key = \$(SKY130HD_LIB)/\([A-Za-z0-9_]*\.lib\)\$|\1|p" flow/config.mk)
    test -n "$lib" || fail "no single $key in flow/config.mk"
    test -f "$LIB_DIR/$lib" || fail "$LIB_DIR/$lib is missing"
    log=$WORK/timing_$corner.log
    RESULTS=$RESULTS LIB_FILE=$LIB_DIR/$lib timeout 600 \
        sta -no_init -no_splash -exit "$WORK/timing.tcl" > "$log" 2>&1 ||
        fail "OpenSTA failed at $corner, see $log"

    corner_setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    corner_hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no setup slack at $corner in $log"
    [[ $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no hold slack at $corner in $log"
    echo "flow: $corner setup $corner_setup ns hold $corner_hold ns"

    setup=$(printf '%s\n' $setup $corner_setup | sort -g | head -n 1)
    hold=$(printf '%s\n' $hold $corner_hold | sort -g | head -n 1)
done

echo "drc_violations = $drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
