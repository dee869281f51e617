#!/usr/bin/env bash
# Logic bench: the Verilated logic closed around the loop model, then the Icarus reset test
set -euo pipefail

ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?}
bench=$ROOT/build/bin/tisane-logic-bench
[ -x "$bench" ] || die "build/bin/tisane-logic-bench is missing (make tools)"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

# The logic runs once, so it takes every corner's measured loop from the files the model bench
# wrote (make model-cases), and synthetic tables for the edge cases.
corners=()
for corner in tt ss_hot ff_cold; do
  file=$ROOT/tests/cases/model_$corner.params
  [ -s "$file" ] || die "no measured loop for $corner ($file)"
  corners+=("$file")
done

"$bench" "${corners[@]}" --synthetic "$ROOT/tests/cases" > "$dir/cases.out" 2> "$dir/cases.err" \
  || die "the logic bench could not run (see $dir/cases.err)"
grep -E "^case .*: FAIL" "$dir/cases.out" >&2 || true
failures=$(value failures < "$dir/cases.out") || die "no failure count in $dir/cases.out"
cases=$(value cases < "$dir/cases.out") || die "no case count in $dir/cases.out"

bash "$ROOT/benches/logic_reset.sh" "$dir/reset" > "$dir/reset.out" || die "the reset test could not run"
unknowns=$(value reset_unknowns < "$dir/reset.out") || die "no unknown count in $dir/reset.out"

figure failures "$failures"
figure cases "$cases"
figure reset_unknowns "$unknowns"
times > "$dir/times.txt"
cpu=$(awk '{ for (k = 1; k <= 2; k++) { split($k, part, "m"); sum += part[1] * 60 + part[2] } }
  END { if (NR != 2) exit 1; printf "%.1f", sum }' "$dir/times.txt") || die "cannot read $dir/times.txt"
figure cpu_s "$cpu"
