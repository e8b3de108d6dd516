#!/usr/bin/env bash
# Tester through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/cpu_time.sh"
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
  echo "usage: flow/run.sh WORK_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Keep abc's temporary files short-named, because abc can hang on a long TMPDIR.
export TMPDIR=/tmp

base=sky130hd/tester/base
logs=$work/logs/$base
log=$work/flow.log

# Start from an empty flow, so that no stage is taken from an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: > "$log"

# Run one stage of the flow
stage() {
  echo "flow: $1"
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" "$2" >> "$log" 2>&1; then
    tail -n 30 "$log"
    echo "flow: $1 failed, see $log" >&2
    exit 1
  fi
}

stage synthesis synth
stage floorplan floorplan
stage placement place
stage "clock tree" cts
stage routing route
stage "final report" "$logs/6_report.log"

# Check that the final timing carried the derate
if ! grep -q '^set_timing_derate -early 0\.95' "$work/results/$base/6_1_fill.sdc" ||
   ! grep -q '^set_timing_derate -late 1\.05' "$work/results/$base/6_1_fill.sdc"; then
  echo "flow: the SDC of the final report has no 5% derate" >&2
  exit 1
fi

# Print the figures
python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'EOF'
import json
import sys

figures = [
    ("setup_slack_ns", sys.argv[1], "finish__timing__setup__ws"),
    ("hold_slack_ns", sys.argv[1], "finish__timing__hold__ws"),
    ("route_violations", sys.argv[2], "detailedroute__route__drc_errors"),
]

values = []
for name, path, key in figures:
    with open(path) as metrics:
        value = json.load(metrics).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        sys.exit(f"flow: {path} holds no number under {key}")
    # OpenSTA gives an unconstrained slack as about 1e30
    if abs(value) >= 1e29:
        sys.exit(f"flow: {key} in {path} is unconstrained ({value})")
    values.append((name, value))

for name, value in values:
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
EOF
print_cpu_seconds
