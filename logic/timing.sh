#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 4 ]; then
  echo "usage: logic/timing.sh OUT_DIR TOP 'PORT=PERIOD_NS ...' FILE.sv ..." >&2
  exit 2
fi
out=$1 top=$2 clocks=$3
shift 3
here=$(cd "$(dirname "$0")" && pwd)

for tool in yosys sta; do
  command -v "$tool" >/dev/null || { echo "timing.sh: $tool not found" >&2; exit 1; }
done
: "${FLOW_HOME:?timing.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?timing.sh: PDK_ROOT is not set}"
slow_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
[ -r "$slow_lib" ] || { echo "timing.sh: cannot read $slow_lib" >&2; exit 1; }
for file in "$@"; do
  [ -r "$file" ] || { echo "timing.sh: cannot read $file" >&2; exit 1; }
done

# abc aims at the fastest clock, as the flow does with its SDC period
period_ps=$(for spec in $clocks; do echo "${spec#*=}"; done |
  sort -g | head -1 | awk '{ printf "%d", $1 * 1000 }')
[ "$period_ps" -gt 0 ] || { echo "timing.sh: bad clocks '$clocks'" >&2; exit 1; }

mkdir -p "$out"
rm -f "$out/$top.v" "$out/$top.stat" "$out/sta.log"

# MAP
if ! TMPDIR=/tmp TOP=$top VERILOG_FILES="$*" NETLIST=$out/$top.v STAT=$out/$top.stat \
  ABC_PERIOD_PS=$period_ps yosys -q -l "$out/synth.log" -c "$here/synth.tcl" >/dev/null 2>&1; then
  tail -20 "$out/synth.log" >&2
  echo "timing.sh: synthesis failed, see $out/synth.log" >&2
  exit 1
fi

# TIME AT ss_100C_1v60 WITH 5 % DERATE
NETLIST=$out/$top.v TOP=$top LIBERTY=$slow_lib CLOCKS=$clocks \
  sta -no_splash -exit "$here/sta.tcl" > "$out/sta.log" 2>&1

cells=$(awk '/ cells$/ { n = $1 } END { print n }' "$out/$top.stat")
[ -n "$cells" ] || { echo "timing.sh: no cell count in $out/$top.stat" >&2; exit 1; }
echo "cells = $cells"
for spec in $clocks; do
  port=${spec%%=*}
  grep -E "^${port}_setup_slack_ns = -?[0-9]" "$out/sta.log" ||
    { echo "timing.sh: no setup slack for $port in $out/sta.log" >&2; exit 1; }
  grep -E "^${port}_recovery_slack_unbuffered_ns:" "$out/sta.log" || true
done
