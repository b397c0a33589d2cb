#!/bin/bash
# Stock OpenROAD flow of stillwake_seq on sky130hd, printing setup_slack_ns, hold_slack_ns and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
logs=$work/logs/sky130hd/stillwake_seq/base
reports=$work/reports/sky130hd/stillwake_seq/base

export TMPDIR=/tmp
# Set NUM_CORES in the environment to share the machine (2 is plenty for this block).
export NUM_CORES=${NUM_CORES:-$(nproc)}

rm -rf "$work"
mkdir -p "$work/drc"

# The platform's KLayout deck asks for 4 threads, and we run it on one.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/drc/sky130hd.lydrc"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      KLAYOUT_DRC_FILE="$work/drc/sky130hd.lydrc")

step() {
  local name=$1
  shift
  if ! "${orfs[@]}" "$@" > "$work/$name.log" 2>&1; then
    tail -n 40 "$work/$name.log"
    echo "flow: '$name' failed, see $work/$name.log" >&2
    exit 1
  fi
}

step finish finish
step drc drc
step timing run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing

grep -E "^(slack ns:|setup_slack_ns =|hold_slack_ns =)" "$work/timing.log" || true
for name in setup_slack_ns hold_slack_ns; do
  if ! grep -Eq "^$name = -?[0-9]+\.[0-9]+$" "$work/timing.log"; then
    echo "flow: no '$name' in $work/timing.log" >&2
    exit 1
  fi
done

# Routing and DRC violations
python3 - "$logs/5_2_route.json" "$reports/6_drc_count.rpt" <<'PY'
import json
import sys

route = json.load(open(sys.argv[1]))
counts = {
    "detailed route DRC": route["detailedroute__route__drc_errors"],
    "antenna nets": route["detailedroute__antenna__violating__nets"],
    "KLayout DRC": open(sys.argv[2]).read().strip(),
}
total = 0
for name, value in counts.items():
    if not str(value).isdigit():
        sys.exit(f"flow: {name} count {value!r} is not a number")
    print(f"{name}: {value}")
    total += int(value)
print(f"violations = {total}")
PY
