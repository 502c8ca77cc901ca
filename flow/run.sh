#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set (the stock OpenROAD flow, /opt/orfs/flow)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK_HOME=$ROOT/build/flow
RESULTS=$WORK_HOME/results/sky130hd/refbuf_seq/base

# The flow's own make rules do not track config.mk, so every run starts clean.
for folder in logs objects reports results; do
    rm -rf "$WORK_HOME/$folder/sky130hd/refbuf_seq"
done
mkdir -p "$WORK_HOME"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# The final GDS takes its cells from the kit, as signoff extracts them. The
# flow's own copy of the library draws clkdlybuf4s15_1 with an older poly
# contact that Magic's full rules refuse (licon.8a). The platform sets
# GDS_FILES outright, so it is given on the command line.
KIT_GDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
test -s "$KIT_GDS" || { echo "run.sh: $KIT_GDS is missing" >&2; exit 1; }

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK_HOME" \
    GDS_FILES="$KIT_GDS" \
    finish

test -s "$RESULTS/6_final.odb" || { echo "run.sh: $RESULTS/6_final.odb is missing" >&2; exit 1; }
