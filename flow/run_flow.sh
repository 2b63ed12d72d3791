#!/usr/bin/env bash
# The logic through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd): the
# wake-up sequencer and the sinc3 decimator, each from RTL to a routed, filled layout in
# build/flow/<design>, repaired at the slow and fast Liberty corners (CORNERS = slow fast:
# ss_n40C_1v60 and ff_n40C_1v95), 5% derate in each SDC. Then flow/flow_figures.tcl times the
# routed design (6_final.odb with the flow's extracted 6_final.spef) at the four ends
# ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95, one corner at a time, and counts
# the detailed router's DRC violations and the antenna violations; flow/flow_figures.py
# prints, for the sequencer:
#     setup_slack_ns, hold_slack_ns, violations
# and for the decimator sinc3_setup_slack_ns, sinc3_hold_slack_ns, sinc3_violations and
# sinc3_leakage_na (library leakage on vdd_dec at ff_100C_1v95).
# Exits non-zero, printing no figure of a design, when a tool, a step, a report or a figure
# is missing. Uses NUM_CORES (default 2). Run from anywhere; it works in the project's root.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no ORFS Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
  [ -f "$LIB/sky130_fd_sc_hd__$corner.lib" ] || { echo "flow: no Liberty $corner in $LIB" >&2; exit 1; }
done

designs=${*:-seq sinc3}
for d in $designs; do
  case $d in
    seq) top=hiplet_seq ;;
    sinc3) top=hiplet_sinc3 ;;
    *) echo "flow: unknown design $d" >&2; exit 1 ;;
  esac
  work=$ROOT/build/flow/$d
  rm -rf "$work"
  mkdir -p "$work"
  t0=$(date +%s)
  echo "flow: $d through ORFS (log $work/flow.log)" >&2
  if ! make -f "$FLOW_HOME/Makefile" --no-print-directory \
      DESIGN_CONFIG="$ROOT/flow/$d/config.mk" HIPLET_ROOT="$ROOT" WORK_HOME="$work" \
      FLOW_HOME="$FLOW_HOME" NUM_CORES="${NUM_CORES:-2}" \
      SLOW_LIB_FILES="$LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
      FAST_LIB_FILES="$LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
      finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: ORFS failed on $d" >&2
    exit 1
  fi
  echo "flow: $d routed in $(( $(date +%s) - t0 )) s" >&2
  res=$work/results/sky130hd/$top/base
  rep=$work/reports/sky130hd/$top/base
  metrics=$work/logs/sky130hd/$top/base/5_2_route.json
  for f in "$res/6_final.odb" "$res/6_final.sdc" "$res/6_final.spef" "$rep/5_route_drc.rpt" "$metrics"; do
    [ -f "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
  done
  rm -f "$work/figures.txt"
  for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    CORNER=$corner LIB_DIR=$LIB ODB=$res/6_final.odb SDC=$res/6_final.sdc SPEF=$res/6_final.spef \
      OUT=$work/figures.txt openroad -exit -no_init "$ROOT/flow/flow_figures.tcl" >"$work/timing_$corner.log" 2>&1 \
      || { tail -n 30 "$work/timing_$corner.log" >&2; echo "flow: timing of $d at $corner failed" >&2; exit 1; }
  done
  python3 flow/flow_figures.py "$d" "$work/figures.txt" "$rep/5_route_drc.rpt" "$metrics" \
    "$LIB/sky130_fd_sc_hd__ff_100C_1v95.lib"
done
