#!/usr/bin/env bash
# ==============================================================================
# run.sh   SAR sequencer through the ORFS flow on ihp-sg13g2
# ==============================================================================
set -euo pipefail

flow_home=${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_log=$work/flow.log

# ---- flow ---------------------------------------------------------------------
# Every stage is rebuilt, so a stale result never stands in for this run's.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$flow_home" FLOW_HOME="$flow_home" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" finish > "$flow_log" 2>&1; then
    tail -n 40 "$flow_log" >&2
    echo "run.sh: ORFS flow failed, see $flow_log" >&2
    exit 1
fi

logs=$work/logs/ihp-sg13g2/sar/base
results=$work/results/ihp-sg13g2/sar/base

# ---- picture ------------------------------------------------------------------
"${PYTHON_EXE:-python3}" "$root/flow/png.py" "$results/6_final.gds" "$work/sar.png" \
    > "$work/png.log" 2>&1 || { cat "$work/png.log" >&2; exit 1; }

# ---- figures ------------------------------------------------------------------
# Router violations and antenna nets come from the last detailed-routing pass,
# slacks from the final report, which times both corners with the extracted
# parasitics.
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'PYTHON'
import json
import math
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))

def number(metrics, key):
    if key not in metrics:
        sys.exit(f"run.sh: no {key} in the flow's metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"run.sh: {key} is not a number: {value!r}")
    return value

def count(metrics, key):
    value = number(metrics, key)
    if value < 0 or value != int(value):
        sys.exit(f"run.sh: {key} is not a count: {value!r}")
    return int(value)

def slack(metrics, key):
    # OpenSTA reports 1e30 where no path is constrained
    value = number(metrics, key)
    if abs(value) > 1e6:
        sys.exit(f"run.sh: {key} has no constrained path: {value!r}")
    return value

violations = (count(route, "detailedroute__route__drc_errors")
              + count(route, "detailedroute__antenna__violating__nets"))
setup = slack(final, "finish__timing__setup__ws")
hold = slack(final, "finish__timing__hold__ws")

print(f"violations = {violations}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PYTHON
