#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/alfpump_sequencer/base
reports=$work/reports/sky130hd/alfpump_sequencer/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# FLOW
# Each run starts empty, so no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the stock flow failed, see build/flow/flow.log"
fi
echo "flow run time $(( $(date +%s) - start )) s"

# SIGN-OFF CHECKS
route_metrics=$work/logs/sky130hd/alfpump_sequencer/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$route_metrics"; do
    [ -f "$file" ] || fail "missing $file"
done
if ! RESULTS_DIR="$results" REPORTS_DIR="$reports" SEQUENCER_SDC="$root/flow/alfpump_sequencer.sdc" \
        FIGURES_FILE="$work/figures.txt" openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    fail "the sign-off checks failed, see build/flow/report.log"
fi

# FIGURES
python3 - "$work/figures.txt" "$reports/5_route_drc.rpt" "$route_metrics" <<'PYTHON'
import json
import math
import re
import sys

figures_path, drc_path, metrics_path = sys.argv[1:4]
expected = ["setup_slow", "setup_fast", "hold_slow", "hold_fast", "antenna_nets", "unrouted_nets"]

values = {}
for line in open(figures_path):
    fields = line.split()
    if len(fields) != 2 or fields[0] not in expected or fields[0] in values:
        sys.exit(f"flow: unreadable line in the figures: {line.strip()!r}")
    value = float(fields[1])
    # OpenSTA gives a huge slack where no path is constrained.
    if not math.isfinite(value) or abs(value) > 1e6:
        sys.exit(f"flow: {fields[0]} has no constrained path")
    values[fields[0]] = value
missing = [name for name in expected if name not in values]
if missing:
    sys.exit(f"flow: missing from the figures: {', '.join(missing)}")

# The router's own count must agree with its report.
drc = sum(1 for line in open(drc_path) if re.match(r"\s*violation type:", line))
router_count = json.load(open(metrics_path)).get("detailedroute__route__drc_errors")
if router_count is None:
    sys.exit("flow: the router's metrics give no DRC count")
if router_count != drc:
    sys.exit(f"flow: the DRC report lists {drc} violations and the router counted {router_count}")

print(f"routing DRC {drc}, antenna nets {values['antenna_nets']:.0f}, unrouted nets {values['unrouted_nets']:.0f}")
print(f"setup_slack_ns = {min(values['setup_slow'], values['setup_fast']):.3f}")
print(f"hold_slack_ns = {min(values['hold_slow'], values['hold_fast']):.3f}")
print(f"violations = {drc + values['antenna_nets'] + values['unrouted_nets']:.0f}")
PYTHON
