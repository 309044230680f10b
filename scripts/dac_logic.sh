#!/usr/bin/env bash
# ============================================================================
# scripts/dac_logic.sh : Icarus run of the code register bench
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/dac_logic}
mkdir -p "$work"

for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# compile
iverilog -g2012 -Wall -Wno-timescale -o "$work/droq_dac_code_tb.vvp" \
    "$root/rtl/droq_dac_code.sv" \
    "$root/benches/dac/droq_dac_model.sv" \
    "$root/benches/dac/droq_dac_code_tb.sv"

# run
log=$work/bench.log
if ! timeout 60 vvp -n "$work/droq_dac_code_tb.vvp" > "$log" 2>&1; then
    cat "$log"
    echo "bench run failed" >&2
    exit 1
fi
cat "$log"

# A run that stopped early lacks the closing line, and its counts are void.
grep -qx "bench complete" "$log" || { echo "bench did not complete" >&2; exit 1; }
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    [ "$count" -eq 1 ] || { echo "expected one $figure line, found $count" >&2; exit 1; }
done
