#!/bin/sh
# Runs each known-answer deck of benches/measure with plain ngspice and holds
# its printed figures to the answers below: deck, figure, answer, tolerance.
root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/measure_tests"
rm -rf "$work"
mkdir -p "$work"

answers='
read_at ramp_v 1 1e-6
read_at hold_v 2 1e-6
read_at end_v -1 1e-6
read_at sense_ma 0.5 1e-6
read_at reads_ok 4 0
read_at missing_reads 0 0
read_at missing_v 1e30 1e24
read_at early_v 1.5 1e-6
read_at late_v 1e30 1e24
read_at stopped_reads 1 0
read_at stopped_pass 0 0
worst_error reads_ok 4 0
worst_error worst_first 0.3 1e-6
worst_error worst_last 0.6 1e-6
worst_error worst_masked 0.25 1e-6
worst_error worst_none 0 1e-9
worst_error worst_missing 1e30 1e24
worst_signed reads_ok 4 0
worst_signed high_first 0.3 1e-6
worst_signed low_last -0.6 1e-6
worst_signed low_first -0.6 1e-6
worst_signed high_last 0.3 1e-6
worst_signed masked -0.25 1e-6
worst_signed none 0 1e-9
worst_signed missing 1e30 1e24
count_wrong reads_ok 4 0
count_wrong wrong_none 0 0
count_wrong wrong_added 4 0
count_wrong wrong_masked 0 0
count_wrong wrong_codes 2 0
count_wrong wrong_missing 1 0
verdict pass_all 1 0
verdict pass_missing 0 0
verdict pass_wrong 0 0
verdict pass_stale 0 0
figure_if_read error_read 50 1e-3
figure_if_read error_missing 1e3 0
figure_if_read margin_missing -1e3 0
crossing rise_first_ns 105 0.2
crossing fall_first_ns 315 0.2
crossing rise_second_ns 605 0.2
crossing rise_after_ns 605 0.2
crossing rise_quarter_ns 102.5 0.2
crossing found 5 0
crossing missing_found 0 0
crossing missing_time 1e30 1e24
crossing stopped_found 1 0
crossing stopped_second 1e30 1e24
time_below below_early_ns 100 1.5
time_below below_late_ns 300 1.5
time_below below_none_ns 0 0
time_below below_cut 1e30 1e24
time_below below_missing 1e30 1e24
phase_margin margin_one 90.573 0.1
phase_margin gain_one 100 0.01
phase_margin margin_two 51.900 0.1
phase_margin gain_two 1000 0.1
phase_margin margin_three 21.470 0.1
phase_margin loops_read 3 0
gate overdrive 0.125 1e-6
gate overdrive_swapped 0.125 1e-6
gate ron_kohm 20 1e-6
gate overdrive_missing -1e30 1e24
gate ron_missing 1e30 1e24
gate overdrive_n_only -0.3 1e-6
phase_margin margin_open -180 0
phase_margin gain_open 0.5 1e-4
phase_margin open_read 0 0
phase_margin margin_missing -180 0
phase_margin missing_read 0 0
phase_margin margin_inverted -180 0
phase_margin gain_inverted -100 0.01
phase_margin inverted_read 0 0
search_step found_v 0.075 1e-9
search_step low_v 0.071875 1e-9
search_step found_none_v 1e3 0
window peak 2 1e-6
window trough -1 1e-6
window late_peak 0.5 0.01
window early_trough 0 1e-6
window flat_average -1 1e-6
window ramp_average 1 1e-3
window found 6 0
window missing_found 0 0
window missing_peak 1e30 1e24
window stopped_found 1 0
window stopped_early 2 1e-6
window stopped_late 1e30 1e24
settling over_fine_v 0.3 1e-6
settling over_coarse 0.3 1e-6
settling over_flat 0 1e-9
settling settle_fine_ns 75 1.5
settling settle_coarse_ns 45 1.5
settling settle_flat_ns 0 0
settling over_cut 1e30 1e24
settling over_missing 1e30 1e24
settling settle_missing 1e30 1e24
settling settle_cut 1e30 1e24
count_rises rises_p 5 0
count_rises rises_q 3 0
count_rises rises_none 0 0
count_rises rises_missing -1 0
'

status=0
for deck in $(echo "$answers" | awk 'NF { print $1 }' | uniq); do
  case="$root/tests/cases/measure_$deck.sp"
  if [ ! -f "$case" ]; then
    echo "MISSING $deck: no $case"
    status=1
    continue
  fi
  # Written to a folder of its own with $ROOT filled in, as signoff runs a deck.
  mkdir -p "$work/$deck"
  sed "s|\$ROOT|$root|g" "$case" > "$work/$deck/run.sp"
  if ! (cd "$work/$deck" && ngspice -b run.sp > run.log 2>&1); then
    echo "FAIL $deck: ngspice stopped, see $work/$deck/run.log"
    status=1
    continue
  fi
  echo "$answers" | awk -v deck="$deck" '$1 == deck { print $2, $3, $4 }' > "$work/$deck/answers"
  if ! awk -v deck="$deck" '
    FNR == NR { answer[$1] = $2; tolerance[$1] = $3; order[++count] = $1; next }
    /^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$/ { split($0, part, "="); name = part[1]; gsub(/ /, "", name); value = part[2] + 0; seen[name] = value; found[name] = 1 }
    END {
      bad = 0
      for (n = 1; n <= count; n++) {
        name = order[n]
        if (!(name in found)) { printf "FAIL %s: %s not printed\n", deck, name; bad = 1; continue }
        error = seen[name] - answer[name]
        if (error < 0) error = -error
        if (error > tolerance[name]) { printf "FAIL %s: %s = %s, expected %s within %s\n", deck, name, seen[name], answer[name], tolerance[name]; bad = 1 }
      }
      if (!bad) printf "pass %s: %d figures\n", deck, count
      exit bad
    }' "$work/$deck/answers" "$work/$deck/run.log"; then
    status=1
  fi
done

for case in "$root"/tests/cases/measure_*.sp; do
  deck=$(basename "$case" .sp | sed 's/^measure_//')
  if ! echo "$answers" | awk -v deck="$deck" '$1 == deck { found = 1 } END { exit !found }'; then
    echo "FAIL $deck: no answers for $case"
    status=1
  fi
done
exit $status
