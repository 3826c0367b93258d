#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/config.mk

# TOOLS
fail() { echo "flow/run.sh: $*" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"

# A PDK set in the shell must not reach the flow
export PDK=ihp-sg13g2

# RUN FOLDER
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run"/logs "$run"/objects "$run"/reports "$run"/results "$run"/cpu.txt
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" NUM_CORES="${NUM_CORES:-3}")
setting() {
  local value
  value=$("${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || fail "the flow does not say what $1 is"
  echo "$value"
}

# FLOW
# bash's own time gives the CPU seconds of each step and its children, one line each in cpu.txt
TIMEFORMAT="flow %U %S"
{ time (cd "$run" && "${flow[@]}" > "$run/flow.log" 2>&1); } 2>> "$run/cpu.txt" \
  || fail "the flow failed, see $run/flow.log"

# ONE CORNER A SESSION
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)
results=$(setting RESULTS_DIR)
for corner in slow fast; do
  libs=$(setting "${corner^^}_LIB_FILES")
  TIMEFORMAT="sta_$corner %U %S"
  { time (cd "$run" && RESULTS_DIR=$results CORNER_NAME=$corner CORNER_LIB=$libs \
    CORNER_SDC=$root/flow/constraint.sdc CORNER_REPORT=$reports/6_corner_$corner.rpt \
    openroad -no_init -exit "$root/flow/corner_sta.tcl" > "$logs/6_corner_$corner.log" 2>&1); } \
    2>> "$run/cpu.txt" || fail "the $corner corner report failed, see $logs/6_corner_$corner.log"
done

# FIGURES
python3 "$root/flow/report.py" "$logs/5_2_route.json" "$reports/6_corner_slow.rpt" \
  "$reports/6_corner_fast.rpt" "$run/cpu.txt"
