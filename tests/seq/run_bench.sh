#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/seq"
mkdir -p "$build"

for tool in iverilog vvp timeout; do
    if ! command -v "$tool" > /dev/null; then
        echo "run_bench: $tool not found" >&2
        exit 2
    fi
done

# COMPILE
iverilog -g2012 -Wall -Wno-timescale -s refbuf_seq_tb -o "$build/refbuf_seq_tb.vvp" \
    "$root/tests/seq/refbuf_seq_tb.sv" \
    "$root/rtl/refbuf_seq.sv" \
    "$root/tests/seq/refbuf_seq_model.sv"

# SIMULATE
log="$build/refbuf_seq_tb.log"
status=0
timeout 600 vvp -n "$build/refbuf_seq_tb.vvp" > "$log" 2>&1 || status=$?
grep -v -E '^(failures|unknown_outputs) = ' "$log" || true
if [ "$status" -ne 0 ]; then
    echo "run_bench: vvp exited with status $status" >&2
    exit 3
fi

# FIGURES
# Each figure must appear exactly once, or the run is not trusted.
failures=$(grep -E '^failures = [0-9]+$' "$log" || true)
unknown_outputs=$(grep -E '^unknown_outputs = [0-9]+$' "$log" || true)
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] ||
   [ "$(printf '%s\n' "$unknown_outputs" | grep -c .)" -ne 1 ]; then
    echo "run_bench: the bench did not report its figures" >&2
    exit 4
fi
echo "$failures"
echo "$unknown_outputs"
