#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases"
failed=0
passed=0

figures() {
  python3 "$root/flow/figures.py" "$cases/$1" "$cases/$2" "$cases/$3"
}

# KNOWN ANSWERS
expect() {
  name=$1 want=$2
  shift 2
  got=$(figures "$@" 2>&1) && [ "$got" = "$(printf "$want")" ] && passed=$((passed + 1)) && return
  echo "FAIL $name"
  echo "  want: $(printf "$want" | tr '\n' ' ')"
  echo "  got:  $(echo "$got" | tr '\n' ' ')"
  failed=$((failed + 1))
}

# A REPORT THAT MUST NOT YIELD FIGURES
refuse() {
  name=$1
  shift
  if got=$(figures "$@" 2>/dev/null) || [ -n "$got" ]; then
    echo "FAIL $name: read as $(echo "$got" | tr '\n' ' ')"
    failed=$((failed + 1))
  else
    passed=$((passed + 1))
  fi
}

# Setup is worst at slow and hold at fast, with each corner's worse path first in one group and last in the other.
expect routed 'worst_slack_ns = 0.1079\nsetup_slack_ns = 98.0732\nhold_slack_ns = 0.1079\nrouting_violations = 0\nantenna_violations = 0\nviolations = 0\n' \
  flow_timing.rpt flow_drc_clean.rpt flow_antenna_clean.log
expect fast_first 'worst_slack_ns = 0.1079\nsetup_slack_ns = 98.0732\nhold_slack_ns = 0.1079\nrouting_violations = 0\nantenna_violations = 0\nviolations = 0\n' \
  flow_timing_fast_first.rpt flow_drc_clean.rpt flow_antenna_clean.log
expect setup_miss 'worst_slack_ns = -1.2500\nsetup_slack_ns = -1.2500\nhold_slack_ns = 0.1079\nrouting_violations = 0\nantenna_violations = 0\nviolations = 0\n' \
  flow_timing_setup_miss.rpt flow_drc_clean.rpt flow_antenna_clean.log
expect violations 'worst_slack_ns = 0.1079\nsetup_slack_ns = 98.0732\nhold_slack_ns = 0.1079\nrouting_violations = 5\nantenna_violations = 3\nviolations = 8\n' \
  flow_timing.rpt flow_drc.rpt flow_antenna_miss.log

refuse timing_missing flow_timing_absent.rpt flow_drc_clean.rpt flow_antenna_clean.log
refuse timing_no_paths flow_timing_no_paths.rpt flow_drc_clean.rpt flow_antenna_clean.log
refuse timing_slow_only flow_timing_slow_only.rpt flow_drc_clean.rpt flow_antenna_clean.log
refuse timing_truncated flow_timing_truncated.rpt flow_drc_clean.rpt flow_antenna_clean.log
refuse timing_sign flow_timing_sign_mismatch.rpt flow_drc_clean.rpt flow_antenna_clean.log
refuse drc_missing flow_timing.rpt flow_drc_absent.rpt flow_antenna_clean.log
refuse drc_truncated flow_timing.rpt flow_drc_truncated.rpt flow_antenna_clean.log
refuse drc_garbled flow_timing.rpt flow_drc_garbled.rpt flow_antenna_clean.log
refuse antenna_missing flow_timing.rpt flow_drc_clean.rpt flow_antenna_absent.log
refuse antenna_garbled flow_timing.rpt flow_drc_clean.rpt flow_antenna_garbled.log

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
