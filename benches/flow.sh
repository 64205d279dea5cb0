#!/bin/bash
# hp_ctrl through the stock OpenROAD flow on sky130hd
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

log="$work/flow.log"
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/hp_ctrl/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 > "$log" 2>&1) || {
  tail -n 30 "$log"
  echo "flow: the flow failed, see $log" >&2
  exit 1
}

logs="$work/logs/sky130hd/hp_ctrl/base"
results="$work/results/sky130hd/hp_ctrl/base"

# every port must carry a delay against the virtual clock
floorplan_log="$logs/2_1_floorplan.log"
grep -q "check_setup" "$floorplan_log" || { echo "flow: no check_setup in $floorplan_log" >&2; exit 1; }
if grep -E "missing set_(input|output)_delay|unconstrained endpoint" "$floorplan_log"; then
  echo "flow: check_setup found unconstrained ports or endpoints" >&2
  exit 1
fi

# Slack is the worst over both corners, from the finish metrics. Unrouted
# nets are counted in the final DEF, since the flow's metrics hold no such count.
python3 - "$logs/6_report.json" "$logs/5_2_route.json" "$results/6_final.def" <<'PY'
import json
import re
import sys

finish_path, route_path, def_path = sys.argv[1:]


def metric(path, key):
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {key} in {path} ({error})")
    if not isinstance(value, (int, float)) or value != value or abs(value) > 1e20:
        sys.exit(f"flow: {key} in {path} is not a finite number ({value})")
    return value


setup = metric(finish_path, "finish__timing__setup__ws")
hold = metric(finish_path, "finish__timing__hold__ws")
drc = metric(route_path, "detailedroute__route__drc_errors")
antenna = metric(route_path, "detailedroute__antenna__violating__nets")

try:
    with open(def_path) as handle:
        text = handle.read()
except OSError as error:
    sys.exit(f"flow: cannot read {def_path} ({error})")
section = re.search(r"^NETS (\d+) ;\n(.*?)^END NETS", text, re.S | re.M)
if not section:
    sys.exit(f"flow: no NETS section in {def_path}")
nets = re.split(r"^\s*- ", section.group(2), flags=re.M)[1:]
if len(nets) != int(section.group(1)):
    sys.exit(f"flow: read {len(nets)} nets of {section.group(1)} in {def_path}")
unrouted = 0
for net in nets:
    head = net.split("+", 1)[0]
    terminals = re.findall(r"\(\s*\S+\s+\S+\s*\)", head)
    if len(terminals) > 1 and "+ ROUTED" not in net:
        unrouted += 1

print(f"routing DRC {drc}, antenna nets {antenna}, unrouted nets {unrouted}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {drc + antenna + unrouted}")
PY
