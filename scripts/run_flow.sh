#!/usr/bin/env bash
# Stock OpenROAD flow for dawva_ctrl
#
# Usage from the repository root:  scripts/run_flow.sh
# The flow works in build/flow. The last three lines are the figures
# route_violations, setup_slack_ns and hold_slack_ns.

set -euo pipefail

config=flow/dawva_ctrl/config.mk
work=build/flow
cores=2
logs=$work/logs/ihp-sg13g2/dawva_ctrl/base
reports=$work/reports/ihp-sg13g2/dawva_ctrl/base

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Check the tools and inputs
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
for file in "$FLOW_HOME/Makefile" "$config" flow/dawva_ctrl/constraint.sdc rtl/dawva_ctrl.sv; do
    [ -f "$file" ] || fail "missing $file (run from the repository root)"
done

# Start from a clean work folder, so that no earlier result is read
echo "run_flow: cleaning $work"
rm -rf "$work"
mkdir -p "$work"

# Run the flow
# yosys-abc can hang under a long TMPDIR, so it gets /tmp.
echo "run_flow: running ORFS with $cores cores, log in $work/flow.log"
start=$(date +%s)
set +e
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES="$cores" 2>&1 | tee "$work/flow.log" | grep --line-buffered "^Running " | sed -u "s/^/run_flow: /"
status=${PIPESTATUS[0]}
set -e
elapsed=$(( $(date +%s) - start ))
echo "run_flow: the flow took $elapsed s"
[ "$status" -eq 0 ] || { tail -30 "$work/flow.log" >&2; fail "the flow stopped with status $status"; }

# Read the figures from the flow's own reports
echo "run_flow: reading $logs and $reports"
python3 - "$logs" "$reports" "$work/results/ihp-sg13g2/dawva_ctrl/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs, reports, results = (Path(argument) for argument in sys.argv[1:4])


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def metric(data, name, key):
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"no {key} in {name}")
    return value


# Count what detailed routing left
route = json.loads(read(logs / "5_2_route.json"))
drc_errors = metric(route, "5_2_route.json", "detailedroute__route__drc_errors")
antenna_nets = metric(route, "5_2_route.json", "detailedroute__antenna__violating__nets")
drc_report = read(reports / "5_route_drc.rpt")
if drc_errors == 0 and drc_report.strip():
    fail("5_route_drc.rpt lists violations while the flow counts none")
print(f"run_flow: drc_errors = {drc_errors}, antenna_violating_nets = {antenna_nets}")

# Refuse decap cells, since they leak in power-down
decaps = read(results / "6_final.def").count("sg13g2_decap_")
print(f"run_flow: decap cells in 6_final.def = {decaps}")
if decaps:
    fail("the layout holds decap cells")

# Read the slack of each corner
slack = {}
for line in read(reports / "6_corner_slack.txt").splitlines():
    words = line.split()
    if len(words) != 3 or words[0] not in ("setup", "hold"):
        fail(f"cannot read the slack line '{line}'")
    value = float(words[2])
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{words[0]} at {words[1]} has no constrained path ({words[2]})")
    slack[(words[0], words[1])] = value
    print(f"run_flow: {words[0]} slack at {words[1]} = {value:.3f} ns")
for check in ("setup", "hold"):
    if {corner for kind, corner in slack if kind == check} != {"slow", "fast"}:
        fail(f"6_corner_slack.txt lacks the {check} slack of the slow and fast corners")

# Compare with the flow's own worst slack
final = json.loads(read(logs / "6_report.json"))
worst = {}
for check in ("setup", "hold"):
    worst[check] = min(value for (kind, _), value in slack.items() if kind == check)
    flow_value = metric(final, "6_report.json", f"finish__timing__{check}__ws")
    if abs(flow_value - worst[check]) > 0.001:
        fail(f"the flow's {check} slack {flow_value} differs from the corners' {worst[check]}")

print(f"route_violations = {drc_errors + antenna_nets}")
print(f"setup_slack_ns = {worst['setup']:.3f}")
print(f"hold_slack_ns = {worst['hold']:.3f}")
PYTHON
