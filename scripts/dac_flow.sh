#!/usr/bin/env bash
# ============================================================================
# scripts/dac_flow.sh : stock OpenROAD flow on the DAC code register
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/dac_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in make yosys openroad python3 timeout; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for folder in "${FLOW_HOME:-}" "${PDK_ROOT:-}"; do
    [ -n "$folder" ] && [ -d "$folder" ] || { echo "FLOW_HOME or PDK_ROOT is not a folder" >&2; exit 1; }
done

cores=$(nproc)
if [ "$cores" -gt 2 ]; then
    cores=2
fi

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# The flow runs from the work folder, because its extraction step writes a
# scratch file into the current folder and $FLOW_HOME must stay untouched.
config=$root/flow/dac_code/config.mk
results=$work/results/sky130hd/dac_code/base
cd "$work"
rm -rf results logs reports objects
start=$(date +%s)
if ! timeout 600 make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "stock flow failed" >&2
    exit 1
fi
echo "stock flow took $(( $(date +%s) - start )) s on $cores cores"

# ----------------------------------------------------------------------------
# Slack, one corner at a time
# ----------------------------------------------------------------------------

flow_variable() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
        "print-$1" | sed -n "s/^$1: //p"
}

for corner in slow fast; do
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    [ -f "$liberty" ] || { echo "no single Liberty file for the $corner corner" >&2; exit 1; }
    if ! DAC_LIBERTY=$liberty \
         DAC_ODB=$results/6_final.odb \
         DAC_SPEF=$results/6_final.spef \
         DAC_SDC=$root/flow/dac_code/constraint.sdc \
         timeout 120 openroad -no_init -no_splash -threads 1 -exit \
             "$root/flow/dac_code/slack.tcl" > "$work/slack_$corner.log" 2>&1; then
        tail -20 "$work/slack_$corner.log"
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
done

cd "$root"
python3 -m droq.dac_flow "$work"
