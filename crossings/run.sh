#!/bin/sh
set -u
cd "$(dirname "$0")/.." || exit 1

config=crossings/crossings.toml
out=build/crossings
corners="ss_1v62_hot ff_1v62_hot ff_1v98_cold ss_passives_low ff_passives_high"
benches="column switch_sweep decide_table outmirror_stage wta_loop seq_cosim rank_op flags accuracy"

# ONE BENCH AT ONE CORNER
# Each run gets its own --out folder, so that it never empties build/signoff/ermine.sim.BENCH
# while the same bench runs there from signoff/ermine.toml. The crossings judge the schematics,
# so --schematic keeps rank_core's layout out of them.
if [ "${1:-}" = "--one" ]; then
  bench=$2
  corner=$3
  samples=""
  [ "$bench" = rank_op ] && samples="--samples 0"
  log=$out/$bench.$corner.log
  mkdir -p "$out"
  signoff sim $config "$bench" --corner "$corner" $samples --schematic -j 1 --out "$out/$bench/$corner" >"$log" 2>&1
  status=$?

  # A missed row is a result, but an error, a void run or a row with no figure is not.
  rows=$(grep -c '^row ' "$log")
  judged=$(grep -c '^row [a-z_0-9]*, \(met\|missed\) on ' "$log")
  if [ "$status" -gt 1 ] || [ "$rows" -eq 0 ] || [ "$rows" -ne "$judged" ]; then
    printf '%s %s: no result (exit %s), see %s\n' "$bench" "$corner" "$status" "$log"
    exit 1
  fi
  summary=$(sed -n 's/^row \([a-z_0-9]*\), \(met\|missed\) on [a-z ]*: \([^ ]*\).*/\1 \3 \2/p' "$log" | paste -sd ';' - | sed 's/;/; /g')
  printf '%s %s: %s\n' "$bench" "$corner" "$summary"
  exit 0
fi

# EVERY BENCH AT EVERY CROSSING, TWO AT ONCE
mkdir -p $out
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P 2 -n 2 sh crossings/run.sh --one
status=$?

if [ "$status" -ne 0 ]; then
  echo "crossings: some runs gave no result (xargs exit $status)"
  exit 1
fi
echo "crossings: every run gave its figures; logs in $out"
