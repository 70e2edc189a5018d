#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow on sky130hd, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/chodroop_cal/base
logs=$work/logs/sky130hd/chodroop_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# Flow
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish >"$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# Routing violations
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json")

# Slack, one corner a session
# A two-corner session can mix the corners in a generated clock's latency, so each corner is timed
# here on its own, on the extracted routing, with the views that config.mk gives the flow.
cat >"$work/slack.tcl" <<'TCL'
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold = [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL

setup=""
hold=""
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  log=$work/slack_$corner.log
  CORNER_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit "$work/slack.tcl" >"$log" 2>&1 \
    || { tail -20 "$log"; echo "flow: timing at $corner failed" >&2; exit 1; }
  corner_setup=$(sed -n 's/^setup = //p' "$log")
  corner_hold=$(sed -n 's/^hold = //p' "$log")
  echo "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup+=" $corner_setup"
  hold+=" $corner_hold"
done

python3 - "$violations" "$setup" "$hold" <<'PY'
import math
import sys

violations = float(sys.argv[1])
setup = [float(value) for value in sys.argv[2].split()]
hold = [float(value) for value in sys.argv[3].split()]
if len(setup) != 2 or len(hold) != 2 or not all(map(math.isfinite, setup + hold)):
    sys.exit("flow: a corner's slack was not read")

print(f"route_violations = {violations:g}")
print(f"setup_slack_ns = {min(setup):g}")
print(f"hold_slack_ns = {min(hold):g}")
PY
