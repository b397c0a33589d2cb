#!/bin/bash
# Sequencer testbench in Icarus, printing failures and reset_unknowns
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/seq/seqbench
mkdir -p "$work"
rm -f "$work/stillwake_seq_tb.vvp" "$work/run.log"

iverilog -g2012 -Wall -s stillwake_seq_tb -o "$work/stillwake_seq_tb.vvp" \
  "$root/rtl/stillwake_seq.sv" "$root/model/stillwake.sv" "$root/benches/seqbench/stillwake_seq_tb.sv"

status=0
vvp -n "$work/stillwake_seq_tb.vvp" > "$work/run.log" 2>&1 || status=$?
cat "$work/run.log"
if [ "$status" -ne 0 ]; then
  echo "seqbench: vvp exited with $status" >&2
  exit 1
fi

# Both counts must be there, or the bench stopped early.
for name in failures reset_unknowns; do
  if ! grep -Eq "^$name = [0-9]+$" "$work/run.log"; then
    echo "seqbench: no '$name' line in $work/run.log" >&2
    exit 1
  fi
done
