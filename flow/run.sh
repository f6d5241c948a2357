#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    stock OpenROAD flow of coufrac_ctrl, then timing per corner
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-2}

export TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")
logs=$work/logs/sky130hd/coufrac_ctrl/base
results=$work/results/sky130hd/coufrac_ctrl/base

# Every run starts empty, so no result of an earlier run is read.
rm -rf "$work"/{logs,objects,reports,results} "$work"/corner_*

# Synthesis to the final report, without the GDS, which nothing here reads
"${flow[@]}" "$logs/6_report.log"

# Routed timing, one corner at a time, with the flow's own Liberty files and
# extraction rules
setting() { "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
rules=$(setting RCX_RULES)
[ -f "$rules" ] || { echo "run.sh: no extraction rules" >&2; exit 1; }
for corner in slow fast; do
  corner_lib=$(setting "${corner^^}_LIB_FILES")
  [ -f "$corner_lib" ] || { echo "run.sh: no Liberty file for the $corner corner" >&2; exit 1; }
  CORNER_NAME=$corner CORNER_LIB=$corner_lib RESULTS=$results WORK=$work \
    RCX_RULES=$rules SDC=$root/flow/coufrac_ctrl.sdc \
    openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/corner_report.tcl" \
    > "$work/corner_$corner.rpt" 2>&1
done
