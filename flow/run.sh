#!/usr/bin/env bash
# jw_ctrl through the stock OpenROAD flow, run in the folder given (never in flow/)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh BUILD_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work" in "$root"/flow|"$root"/flow/*) echo "run.sh: the flow runs in a build folder, not in flow/" >&2; exit 2 ;; esac
: "${FLOW_HOME:?FLOW_HOME is not set}"

cd "$work"
export JEWIL_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME")
"${flow[@]}" finish

# sign-off timing, one corner loaded at a time
results=$work/results/asap7/jw_ctrl/base
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libs" ] || { echo "run.sh: no $variable from the flow" >&2; exit 1; }
    rm -f "timing_$corner.rpt"
    CORNER_NAME=$corner LIB_FILES=$libs RESULTS=$results openroad -no_init -exit "$root/flow/timing.tcl" \
        > "timing_$corner.rpt"
done
