#!/usr/bin/env bash
# ls_seq flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
reports=$work/reports/sky130hd/ls_seq/base
results=$work/results/sky130hd/ls_seq/base
logs=$work/logs/sky130hd/ls_seq/base
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Write a hook for the final report: the flow's own reports give one worst slack over both
# corners, so each corner's setup and hold slack is written beside them.
rm -rf "$work"
mkdir -p "$work"
hook=$work/corner_slack.tcl
cat > "$hook" <<'TCL'
set file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set worst [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    puts $file "$corner worst slack $delay [sta::format_time [$worst slack] 3]"
  }
}
close $file
TCL

# Run the stock flow from scratch. Flags of a calling make are dropped, so that they do not
# reach the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL
echo "flow: ls_seq on sky130hd in $work, NUM_CORES=${NUM_CORES:-2}"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" POST_FINAL_REPORT_TCL="$hook" \
  > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log"; echo "flow: failed, see $work/flow.log"; exit 1; }
echo "flow: done in $(( $(date +%s) - start )) s"

# read a figure, or fail
last_match() {
  local pattern=$1 file=$2 value
  [[ -r $file ]] || { echo "flow: cannot read $file" >&2; return 1; }
  value=$(grep -E -- "$pattern" "$file" | tail -1 | grep -oE -- '-?[0-9]+(\.[0-9]+)?' | tail -1) \
    || { echo "flow: no '$pattern' in $file" >&2; return 1; }
  echo "$value"
}

# print setup and hold slack at each corner
for corner in slow fast; do
  for delay in max min; do
    slack=$(last_match "^$corner worst slack $delay -?[0-9.]+$" "$reports/6_corner_slack.rpt")
    [[ $delay == max ]] && check=setup || check=hold
    echo "flow: $check slack at $corner"
    echo "slack_ns = $slack"
  done
done

# count what is left: routing DRC, antenna nets, slew, capacitance and fanout
drc=$(last_match 'DRT-0199\] +Number of violations = [0-9]+' "$logs/5_2_route.log")
antenna=$(last_match 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log")
slew=$(last_match '^max slew violation count [0-9]+$' "$reports/6_finish.rpt")
cap=$(last_match '^max cap violation count [0-9]+$' "$reports/6_finish.rpt")
fanout=$(last_match '^max fanout violation count [0-9]+$' "$reports/6_finish.rpt")
echo "flow: routing DRC $drc, antenna nets $antenna, max slew $slew, max capacitance $cap, max fanout $fanout"
echo "violations = $(( drc + antenna + slew + cap + fanout ))"

# Check that seq_en, seq_track and test_sw come from flops through buffers only, since a
# glitch of decoding logic would reopen the switch during a test hold.
python3 - "$results/6_final.v" <<'PY'
import re
import sys

netlist = open(sys.argv[1]).read()
driver = {}
for cell, pins in re.findall(r"(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", netlist, re.S):
    connections = dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins))
    for pin in ("X", "Y", "Q"):
        if pin in connections:
            driver[connections[pin].strip()] = (cell, connections)

bad = 0
for port in ("seq_en", "seq_track", "test_sw"):
    net, path = port, []
    while net in driver and re.search(r"__(buf|clkbuf|clkdlybuf\w*|dlygate\w*)_\d+$", driver[net][0]):
        path.append(driver[net][0])
        net = driver[net][1]["A"].strip()
    cell = driver.get(net, ("none", {}))[0]
    ok = re.search(r"__(dfrtp|dfstp|dfrbp|dfxtp)_\d+$", cell) is not None
    bad += not ok
    print(f"flow: {port} comes from {cell}" + (f" through {len(path)} buffer" + "s" * (len(path) > 1) if path else "")
          + ("" if ok else ", not straight from a flop"))
sys.exit(1 if bad else 0)
PY
