#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# a fresh start, so that no step is taken from an earlier run
rm -rf "$SIGNOFF_DIR/orfs"
work=$(mkdir -p "$SIGNOFF_DIR/orfs" && cd "$SIGNOFF_DIR/orfs" && pwd)
variant=alkor
platform=ihp-sg13g2
design=alkor_ctrl
results=$work/results/$platform/$design/$variant
logs=$work/logs/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant
liberty=$FLOW_HOME/platforms/$platform/lib

# run from the work folder, because the flow drops files in its current folder
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT="$variant" finish > "$work/flow.log" 2>&1; then
  tail -n 25 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" \
    "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# one corner in each session
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIBERTY="$lib" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
      SDC="$flow_dir/constraint.sdc" REPORT="$work/sta_$corner.rpt" \
      openroad -exit -no_init -threads 1 "$flow_dir/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 25 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner stopped, see $work/sta_$corner.log"
  fi
  if grep -E -q "^\[(ERROR|WARNING)" "$work/sta_$corner.log"; then
    grep -E "^\[(ERROR|WARNING)" "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner did not read cleanly"
  fi
done

python3 "$flow_dir/flow_report.py" --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
  --metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt" \
  || fail "the reports could not be read"
