#!/usr/bin/env bash
# sar_ctrl through the stock OpenROAD flow; prints setup_slack_ns, hold_slack_ns and route_violations
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
results=$work/results/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
logs=$work/logs/sky130hd/sar_ctrl/base

fail() {
  echo "flow: $1, see ${log#"$root"/}" >&2
  exit 1
}

orfs() {
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)" "$@"
}

flow_variable() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# A fresh work folder every run, so no figure comes from an earlier layout.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp

# stock flow on two cores
orfs > "$log" 2>&1 || fail "the OpenROAD flow failed"

# slack at both corners on fresh parasitics
RESULTS_DIR=$results TIMING_REPORT=$work/timing.rpt SAR_CTRL_SDC=$root/flow/constraint.sdc \
  SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES) FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES) \
  openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" >> "$log" 2>&1 || fail "the timing report failed"

python3 "$root/flow/flow_figures.py" --timing "$work/timing.rpt" --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" --metrics "$logs/6_report.json" --summary "$work/figures.txt"

{ echo "== CPU time, user and system: this shell, then its children"; times; } >> "$log"
