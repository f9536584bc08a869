#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${BUILD_DIR:-$root/build}/tests
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/seq_directed_tb.vvp" \
  "$root/rtl/ermine_seq.sv" "$root/tests/rtl/seq_directed_tb.sv"
vvp -n "$out/seq_directed_tb.vvp"
