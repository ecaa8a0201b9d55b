#!/bin/sh
# Compile and run one sequencer testbench in Icarus: tests/sequencer/run.sh seq_bench|seq_reset
set -eu

bench=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
patched=${SEQUENCER_RTL:-$root/rtl/hesfuse_sequencer.sv}
mkdir -p "$work"

case $bench in
  seq_bench) sources="$patched $root/model/hesfuse_model.sv"; figure=failures ;;
  seq_reset) sources="$patched"; figure=unknown_outputs ;;
  *) echo "run.sh: unknown bench $bench" >&2; exit 2 ;;
esac

iverilog -g2012 -Wall -Wno-timescale -I "$root/benches" -o "$work/$bench.vvp" $sources \
  "$root/tests/sequencer/$bench.sv"
vvp -n "$work/$bench.vvp" > "$work/$bench.log"
grep -v '^pass ' "$work/$bench.log"

# The figure must be printed once, as the bench's own last step.
if ! grep -Eq "^$figure = [0-9]+\$" "$work/$bench.log"; then
  echo "$bench: no '$figure = N' line, see $work/$bench.log" >&2
  exit 1
fi
