#!/usr/bin/env bash
# Control logic through the stock flow, then its slack at the slow and fast corners
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
: "${FLOW_HOME:?FLOW_HOME is not set}"

die() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/asap7/tisane_logic/base
reports=$work/reports/asap7/tisane_logic/base
logs=$work/logs/asap7/tisane_logic/base
summary=$work/summary.txt
derate=5

# fresh run
# The flow's make rules do not follow the SDC or this configuration, so every run starts clean.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/timing" "$summary"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || die "the flow failed (see $work/flow.log)"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || die "the flow left no $file in $results"
done

# routing violations
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || die "no detailed route report $drc_report"
violations=$(awk '/Number of violations =/ { count = $NF; sub(/\.$/, "", count) } END { if (count == "") exit 1; print count }' "$route_log") \
  || die "no violation count in $route_log"
listed=$(grep -c "^violation type" "$drc_report" || true)
[ "$listed" -eq "$violations" ] || die "$drc_report lists $listed violations, the router counted $violations"

# slack, one corner per session
mkdir -p "$work/timing"
cat > "$work/timing/slack.tcl" <<'EOF'
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(SDC)
set_timing_derate -early -data -clock [expr {1 - $::env(DERATE) / 100.0}]
set_timing_derate -late -data -clock [expr {1 + $::env(DERATE) / 100.0}]

report_checks -path_delay max -digits 1
report_checks -path_delay min -digits 1
set to_ns [expr {[sta::unit_scale time] * 1e9}]
set out [open $::env(SLACKS) w]
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [expr {[worst_slack -$side] * $to_ns}]
  if {abs($slack) > 1e3} {
    error "no constrained $side path"
  }
  puts $out "$name = [format %.4f $slack]"
}
close $out
EOF
for corner in slow fast; do
  libraries=$("${flow[@]}" -s "print-$(echo "$corner" | tr a-z A-Z)_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
  [ -n "$libraries" ] || die "no Liberty files for the $corner corner"
  CORNER_LIBS=$libraries RESULTS=$results SDC=$ROOT/flow/tisane_logic.sdc DERATE=$derate \
    SLACKS=$work/timing/$corner.txt \
    openroad -no_init -no_splash -exit "$work/timing/slack.tcl" > "$work/timing/$corner.log" 2>&1 \
    || die "timing at the $corner corner failed (see $work/timing/$corner.log)"
  for name in setup_slack_ns hold_slack_ns; do
    grep -E -q "^$name = -?[0-9]+\.[0-9]+$" "$work/timing/$corner.txt" \
      || die "no $name in $work/timing/$corner.txt"
  done
done

# summary
{
  echo "route_violations = $violations"
  echo "derate_pct = $derate"
  for corner in slow fast; do
    sed -E "s/^(setup|hold)_slack_ns/\1_slack_${corner}_ns/" "$work/timing/$corner.txt"
  done
} > "$summary"
cat "$summary"
