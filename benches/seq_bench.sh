#!/bin/sh
# Builds and runs the sequencer bench on the channel model; prints failures and unknown_outputs.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq_bench}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/seq_bench.vvp" \
  "$root/rtl/ermine_seq.sv" "$root/model/ermine_channel.sv" "$root/benches/seq_bench.sv"

status=0
vvp -n "$out/seq_bench.vvp" "+params=$root/model/params_tt.txt" >"$out/seq_bench.log" 2>&1 || status=$?
grep -v 'finish called at' "$out/seq_bench.log" || true
if [ $status -ne 0 ]; then
  echo "seq_bench: simulation failed with status $status" >&2
  exit 1
fi
for figure in failures unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" "$out/seq_bench.log"; then
    echo "seq_bench: no $figure line" >&2
    exit 1
  fi
done
