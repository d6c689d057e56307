#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 2 ]; then
  echo "usage: logic/pnr.sh WORK_DIR FILE.sv ..." >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "pnr.sh: $tool not found" >&2; exit 1; }
done
: "${FLOW_HOME:?pnr.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?pnr.sh: PDK_ROOT is not set}"
sources=()
for file in "$@"; do
  [ -r "$file" ] || { echo "pnr.sh: cannot read $file" >&2; exit 1; }
  sources+=("$(cd "$(dirname "$file")" && pwd)/$(basename "$file")")
done

# The flow runs on two threads, since the machine is shared with the simulation benches.
cores=${PNR_CORES:-2}
results=$work/results/sky130hd/urbel_ctrl/base
logs=$work/logs/sky130hd/urbel_ctrl/base
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work"/flow.log "$work"/sta_*.log

# FLOW, SYNTHESIS TO THE ROUTED AND EXTRACTED DESIGN
# The GDS is not streamed: nothing here reads it.
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  VERILOG_FILES="${sources[*]}" NUM_CORES="$cores" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "pnr.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || { echo "pnr.sh: the flow left no $file" >&2; exit 1; }
done

# SLOW AND FAST CORNERS, ONE AT A TIME
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  if ! LIBERTY="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" ODB="$results/6_final.odb" \
    SPEF="$results/6_final.spef" SDC="$here/urbel_ctrl.sdc" CORNER="$name" \
    openroad -no_init -no_splash -exit "$here/pnr_sta.tcl" > "$work/sta_$name.log" 2>&1; then
    tail -20 "$work/sta_$name.log" >&2
    echo "pnr.sh: timing at $name failed, see $work/sta_$name.log" >&2
    exit 1
  fi
done

python3 "$root/tools/pnr_figures.py" "$work/sta_slow.log" "$work/sta_fast.log"
