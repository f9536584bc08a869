#!/bin/sh
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work="$run/orfs"
rm -rf "$work"

flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
  value=$(flow -s "print-$1" | sed -n "s/^$1: //p")
  if [ -z "$value" ]; then
    echo "flow setting $1 is empty" >&2
    exit 1
  fi
  echo "$value"
}

# FLOW
if ! flow finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "flow failed, log in $run/flow.log" >&2
  exit 1
fi

# TIMING AND ANTENNAS OF THE ROUTED DESIGN
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
if ! RESULTS_DIR="$results" FIGURES_DIR="$run" SEQUENCER_SDC="$(setting SEQUENCER_SDC)" \
    CORNERS="$(setting CORNERS)" SLOW_LIB_FILES="$(setting SLOW_LIB_FILES)" FAST_LIB_FILES="$(setting FAST_LIB_FILES)" \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/figures.tcl" > "$run/figures.log" 2>&1; then
  tail -n 30 "$run/figures.log" >&2
  echo "timing session failed, log in $run/figures.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$run/timing.rpt" "$reports/5_route_drc.rpt" "$run/figures.log"
