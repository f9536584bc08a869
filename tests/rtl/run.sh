#!/bin/sh
# Builds and runs the directed sequencer test; fails unless every check passes.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${BUILD_DIR:-$root/build}/tests
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/seq_directed_tb.vvp" \
  "$root/rtl/ermine_seq.sv" "$root/tests/rtl/seq_directed_tb.sv"
vvp -n "$out/seq_directed_tb.vvp" 2>&1 | grep -v 'finish called at' >"$out/seq_directed_tb.log" || true
cat "$out/seq_directed_tb.log"

tail -n 1 "$out/seq_directed_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
