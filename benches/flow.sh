#!/usr/bin/env bash
# Flow bench: the control logic through the stock OpenROAD flow, timed at the slow and fast corners
set -euo pipefail

ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

bash "$ROOT/flow/run.sh" "$dir/flow" > "$dir/run.out" 2> "$dir/run.err" \
  || die "the flow could not run (see $dir/run.err and $dir/flow/flow.log)"

summary=$dir/flow/summary.txt
[ -s "$summary" ] || die "no flow summary in $summary"
for name in route_violations derate_pct setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  number=$(value "$name" < "$summary") || die "no $name in $summary"
  [[ $number =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || die "unreadable $name '$number' in $summary"
  figure "$name" "$number"
done

times > "$dir/times.txt"
cpu=$(awk '{ for (k = 1; k <= 2; k++) { split($k, part, "m"); sum += part[1] * 60 + part[2] } }
  END { if (NR != 2) exit 1; printf "%.1f", sum }' "$dir/times.txt") || die "cannot read $dir/times.txt"
figure cpu_s "$cpu"
