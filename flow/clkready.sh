#!/usr/bin/env bash
# clkready through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/logic/flow
export TMPDIR=/tmp
export NUM_CORES=2

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME has no Makefile" >&2; exit 1; }

# Fresh build folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# Synthesis to GDS
echo "flow: stock flow, sky130hd, CORNERS slow fast, NUM_CORES $NUM_CORES"
start=$(date +%s)
flow_make finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; echo "flow: the flow failed (log $work/flow.log)" >&2; exit 1; }
echo "flow: routed in $(( $(date +%s) - start )) s"

# KLayout DRC of the GDS
echo "flow: KLayout DRC"
flow_make drc > "$work/drc.log" 2>&1 \
  || { tail -n 40 "$work/drc.log"; echo "flow: DRC failed to run" >&2; exit 1; }
echo "flow: done in $(( $(date +%s) - start )) s"

reports=$work/reports/sky130hd/clkready/base
logs=$work/logs/sky130hd/clkready/base

# Figures from the reports
python3 - "$reports" "$logs" <<'PY'
import json, re, sys
reports, logs = sys.argv[1:3]

def fail(msg):
    print("flow: " + msg, file=sys.stderr)
    sys.exit(1)

def metric(path, key):
    try:
        data = json.load(open(path))
    except (OSError, ValueError) as err:
        fail(f"cannot read {path}: {err}")
    if key not in data:
        fail(f"no {key} in {path}")
    return data[key]

# Detailed routing
route = metric(f"{logs}/5_2_route.json", "detailedroute__route__drc_errors")
print(f"flow: detailed routing violations {route}")

# Antennas after routing
antenna = metric(f"{logs}/5_2_route.json", "detailedroute__antenna__violating__nets")
print(f"flow: antenna violating nets {antenna}")

# KLayout DRC markers
try:
    lyrdb = open(f"{reports}/6_drc.lyrdb").read()
except OSError as err:
    fail(f"cannot read the DRC report: {err}")
if "<report-database>" not in lyrdb:
    fail("the DRC report is not a KLayout report database")
drc = len(re.findall(r"<item>", lyrdb))
print(f"flow: KLayout DRC markers {drc}")

# Worst slack over both corners
# The flow's metrics take the worst over every corner loaded; the final report names the corner.
finish = f"{logs}/6_report.json"
setup = metric(finish, "finish__timing__setup__ws")
hold = metric(finish, "finish__timing__hold__ws")
try:
    text = open(f"{reports}/6_finish.rpt").read()
except OSError as err:
    fail(f"cannot read the final report: {err}")
for kind in ("min", "max"):
    section = re.search(r"finish report_checks -path_delay %s\n-+\n(.*?)\n=====" % kind, text, re.S)
    if not section:
        fail(f"6_finish.rpt has no report_checks -path_delay {kind}")
    # one path a path group: take the least
    paths = re.findall(r"^Corner: (\S+)\n.*?^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)",
                       section.group(1), re.M | re.S)
    if not paths:
        fail(f"no corner or slack in the {kind} paths of 6_finish.rpt")
    corner, slack = min(paths, key=lambda path: float(path[1]))
    print(f"flow: worst {'hold' if kind == 'min' else 'setup'} path at corner {corner}, "
          f"slack {slack} ns in the report")
cells = metric(finish, "finish__design__instance__count__stdcell")
taps = metric(finish, "finish__design__instance__count__class:tap_cell")
print(f"flow: standard cells {cells}, of which tap cells {taps}")

print(f"violations = {route + antenna + drc}")
print(f"setup_slack_ns = {setup}")
print(f"hold_slack_ns = {hold}")
PY
