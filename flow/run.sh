#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : logic through the stock flow, then STA a corner
# ----------------------------------------------------------------------------

set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$here")"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
case "$work/" in
    "$FLOW_HOME"/*|"$root"/flow/*|"$root"/rtl/*) echo "run.sh: refusing to work in $work" >&2; exit 2 ;;
esac

# a rerun must never pass on stale results
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results \
       "$work"/sta_slow.rpt "$work"/sta_fast.rpt "$work"/flow.log

design=results/ihp-sg13g2/modulator_logic/base
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

cd "$work"
echo "run.sh: ORFS in $work (log: $work/flow.log)"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "run.sh: the flow failed" >&2; exit 1; }

for corner in slow fast; do
    case $corner in
        slow) lib="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    FLOW_CORNER=$corner FLOW_LIB="$lib" FLOW_SDC="$here/constraint.sdc" \
    FLOW_ODB="$work/$design/6_final.odb" FLOW_SPEF="$work/$design/6_final.spef" \
    FLOW_REPORT="$work/sta_$corner.rpt" \
        openroad -exit -no_init -no_splash "$here/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log"; echo "run.sh: STA at $corner failed" >&2; exit 1; }
done
echo "run.sh: done"
