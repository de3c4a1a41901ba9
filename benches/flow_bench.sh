#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"

for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "flow bench: $tool is missing" >&2; exit 1; }
done

# a fresh run of the whole flow, so nothing is taken from an earlier one
out=$work/orfs
rm -rf "$out"
start=$(date +%s)
if ! flow/run.sh "$out" > "$work/flow.log" 2>&1; then
    echo "flow bench: the flow failed" >&2
    tail -30 "$work/flow.log" >&2
    exit 1
fi
echo "flow bench: the flow took $(( $(date +%s) - start )) s"

logs=$out/logs/ihp-sg13g2/pll_ctrl/base
reports=$out/reports/ihp-sg13g2/pll_ctrl/base

# a constraint that names nothing drops its paths without an error
if grep -h -E '\[WARNING STA-[0-9]+\] .*(not found|no valid objects)' "$logs"/*.log | sort -u > "$work/unmatched.txt" \
    && [ -s "$work/unmatched.txt" ]; then
    echo "flow bench: the constraints name objects that the netlist lacks" >&2
    cat "$work/unmatched.txt" >&2
    exit 1
fi

python3 - "$logs" "$reports" <<'PYTHON'
import json
import math
import sys

logs, reports = sys.argv[1:3]


def fail(message):
    sys.exit(f"flow bench: {message}")


def metrics(name):
    try:
        with open(f"{logs}/{name}") as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        fail(f"can't read {name}: {error}")


def metric(table, name, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{name} has no number under {key}")
    return value


route = metrics("5_2_route.json")
finish = metrics("6_report.json")

# worst slack at each corner, written by the flow's final report
slack = {}
try:
    with open(f"{reports}/6_finish_corners.rpt") as file:
        lines = file.read().splitlines()
except OSError as error:
    fail(f"can't read 6_finish_corners.rpt: {error}")
for line in lines:
    fields = line.split()
    try:
        check, corner, value = fields
        value = float(value)
    except ValueError:
        fail(f"unparsed line in 6_finish_corners.rpt: {line!r}")
    if not math.isfinite(value) or (check, corner) in slack:
        fail(f"bad or repeated line in 6_finish_corners.rpt: {line!r}")
    slack[check, corner] = value
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        if (check, corner) not in slack:
            fail(f"6_finish_corners.rpt has no {check} slack at the {corner} corner")

figures = [
    ("route_violations", metric(route, "5_2_route.json", "detailedroute__route__drc_errors")),
    ("setup_slack_slow_ns", slack["setup", "slow"]),
    ("hold_slack_slow_ns", slack["hold", "slow"]),
    ("setup_slack_fast_ns", slack["setup", "fast"]),
    ("hold_slack_fast_ns", slack["hold", "fast"]),
    ("stdcell_area_um2", metric(finish, "6_report.json", "finish__design__instance__area__stdcell")),
    ("core_area_um2", metric(finish, "6_report.json", "finish__design__core__area")),
    ("die_area_um2", metric(finish, "6_report.json", "finish__design__die__area")),
    ("cells", metric(finish, "6_report.json", "finish__design__instance__count__stdcell")),
    ("flip_flops", metric(finish, "6_report.json", "finish__design__instance__count__class:sequential_cell")),
]
for name, value in figures:
    print(f"{name} = {value:g}")
PYTHON
