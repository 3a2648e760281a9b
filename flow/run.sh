#!/usr/bin/env bash
# pll_ctrl through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
orfs=${ORFS_FLOW:-/opt/orfs/flow}
work=${FLOW_WORK:-$root/build/flow}

# Check the tools and the kit
for tool in yosys openroad klayout make; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -f "$orfs/Makefile" ] || { echo "no OpenROAD flow scripts at $orfs"; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
    || { echo "PDK_ROOT does not hold sky130_fd_sc_hd"; exit 1; }

# Start from an empty folder, so that no report of an earlier run survives
rm -rf "$work"
mkdir -p "$work"
echo "flow: pll_ctrl on sky130hd in $work, ${FLOW_CORES:-1} thread(s)"

# Run every step up to the final report
make -C "$orfs" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-1}" finish 2>&1 | tee "$work/flow.log"
echo "flow: done"
