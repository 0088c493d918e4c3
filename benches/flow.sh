#!/usr/bin/env bash
# LAKRO search logic flow bench
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
logs="$root/build/flow/logs/sky130hd/lakro_cal/base"
python="$root/.venv/bin/python"

fail() {
    echo "ERROR: $1" >&2
    exit 2
}

[ -x "$python" ] || fail "$python is missing: run 'make setup' first"

# Run the flow to the routed layout
echo "running the OpenROAD flow on the search logic"
start=$(date +%s)
bash "$root/flow/run.sh" || fail "the flow failed"
echo "flow took $(( $(date +%s) - start )) s"

# Read the figures from the flow's metrics. Detailed routing gives the violations, and the final
# report gives the worst slacks over every corner that the flow loaded (slow and fast).
"$python" - "$logs" <<'PYTHON' || exit 2
import json
import sys
from pathlib import Path

logs = Path(sys.argv[1])


def metrics(name):
    path = logs / name
    if not path.is_file():
        print(f"ERROR: {path} is missing", file=sys.stderr)
        sys.exit(2)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        print(f"ERROR: {path} is not JSON: {error}", file=sys.stderr)
        sys.exit(2)


def number(table, name, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        print(f"ERROR: {name} has no number under {key}", file=sys.stderr)
        sys.exit(2)
    return value


route = metrics("5_2_route.json")
final = metrics("6_report.json")
drc = number(route, "5_2_route.json", "detailedroute__route__drc_errors")
antenna = number(route, "5_2_route.json", "detailedroute__antenna__violating__nets")
setup = number(final, "6_report.json", "finish__timing__setup__ws")
hold = number(final, "6_report.json", "finish__timing__hold__ws")

print(f"drc_errors = {int(drc)}")
print(f"antenna_nets = {int(antenna)}")
print(f"route_violations = {int(drc + antenna)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PYTHON
