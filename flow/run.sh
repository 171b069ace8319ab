#!/usr/bin/env bash
# Stock flow run for pll_ctrl
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORKDIR" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work_dir=$(cd "$1" && pwd)
cores=${NUM_CORES:-$(nproc)}

# Check the tools before starting
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# Keep abc's temporary files on a short path, where it does not hang
export TMPDIR=/tmp

echo "run.sh: stock flow of pll_ctrl into $work_dir on $cores cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work_dir" NUM_CORES="$cores" finish

echo "run.sh: power of the final layout"
results="$work_dir/results/sky130hd/pll_ctrl/base"
RESULTS_DIR="$results" SDC_FILE="$flow_dir/pll_ctrl.sdc" \
    openroad -no_init -exit "$flow_dir/power.tcl" | tee "$work_dir/power.log"
echo "run.sh: done"
