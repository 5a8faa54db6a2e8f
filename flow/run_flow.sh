#!/bin/sh
set -eu

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  [ -d "$SIGNOFF_DIR" ] || fail "SIGNOFF_DIR $SIGNOFF_DIR is not a folder"
  work=$(cd "$SIGNOFF_DIR" && pwd)/work_flow
else
  work=$root/build/work_flow
fi
cores=3

# tools and kit
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
fast=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
for file in "$slow" "$fast" /opt/signoff/sdc.tcl "$root/rtl/jalcar_ctrl.sv"; do
  [ -f "$file" ] || fail "$file is missing"
done
case $work in
  "$FLOW_HOME"/*) fail "the work area $work lies inside FLOW_HOME" ;;
esac

# stock flow, from a clean work area
# Make judges the stages by file dates only, so an old run would hide a
# changed configuration. The whole work area is therefore made afresh.
rm -rf "$work"
mkdir -p "$work/check"
echo "run_flow: flow in $work (log flow.log)" >&2
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=$cores finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
}

results=$work/results/sky130hd/jalcar_ctrl/base
for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# timing and antennas of the final design
check() {
  JALCAR_CHECK=$1 JALCAR_LIBERTY=${2:-} JALCAR_SDC=$root/flow/constraint.sdc \
  JALCAR_RESULTS=$results JALCAR_REPORTS=$work/check \
    openroad -no_init -no_splash -threads $cores -exit "$root/flow/report.tcl" \
    > "$work/check/$1.log" 2>&1 || {
    cat "$work/check/$1.log" >&2
    fail "report.tcl failed on $1"
  }
}

check setup "$slow"
check hold "$fast"
check antenna

python3 "$root/flow/read_reports.py" "$work/check" \
  "$work/reports/sky130hd/jalcar_ctrl/base/5_route_drc.rpt" \
  "$work/logs/sky130hd/jalcar_ctrl/base/5_2_route.log" || fail "the reports could not be read"
