#!/bin/sh
# Runs ermine_seq and the channel model on a frame list: run_frames.sh PARAMS FRAMES OUTDIR
set -e
if [ $# -ne 3 ]; then
  echo "usage: $0 PARAMS FRAMES OUTDIR" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
params=$1
frames=$2
out=$3
for file in "$params" "$frames"; do
  if [ ! -r "$file" ]; then
    echo "$0: cannot read $file" >&2
    exit 1
  fi
done
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/frames_tb.vvp" \
  "$root/rtl/ermine_seq.sv" "$root/model/ermine_channel.sv" "$root/model/frames_tb.sv"

status=0
vvp -n "$out/frames_tb.vvp" "+params=$params" "+frames=$frames" >"$out/frames.log" 2>&1 || status=$?
grep '^frame ' "$out/frames.log" || true
if [ $status -ne 0 ] || grep -Eqi 'fatal|error' "$out/frames.log"; then
  grep -Evi '^frame ' "$out/frames.log" >&2
  exit 1
fi
# A run that stops early is caught by the count of frames printed.
expected=$(grep -v '^[[:space:]]*#' "$frames" | grep -c '[^[:space:]]' || true)
printed=$(grep -c '^frame ' "$out/frames.log" || true)
if [ "$printed" -ne "$expected" ]; then
  echo "$0: $printed frames printed of $expected" >&2
  exit 1
fi
