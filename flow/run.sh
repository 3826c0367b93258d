#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/config.mk

# TOOLS
fail() { echo "flow/run.sh: $*" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
[ -x /usr/bin/time ] || fail "/usr/bin/time is needed for the CPU figure"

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
(cd "$run" && /usr/bin/time -a -o "$run/cpu.txt" -f "flow %U %S" "${flow[@]}" > "$run/flow.log" 2>&1) \
  || fail "the flow failed, see $run/flow.log"

# ONE CORNER A SESSION
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)
results=$(setting RESULTS_DIR)
for corner in slow fast; do
  libs=$(setting "${corner^^}_LIB_FILES")
  (cd "$run" && RESULTS_DIR=$results CORNER_NAME=$corner CORNER_LIB=$libs \
    CORNER_SDC=$root/flow/constraint.sdc CORNER_REPORT=$reports/6_corner_$corner.rpt \
    /usr/bin/time -a -o "$run/cpu.txt" -f "sta_$corner %U %S" \
    openroad -no_init -exit "$root/flow/corner_sta.tcl" > "$logs/6_corner_$corner.log" 2>&1) \
    || fail "the $corner corner report failed, see $logs/6_corner_$corner.log"
done

# FIGURES
python3 "$root/flow/report.py" "$logs/5_2_route.json" "$reports/6_corner_slow.rpt" \
  "$reports/6_corner_fast.rpt" "$run/cpu.txt"
