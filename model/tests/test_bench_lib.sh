#!/usr/bin/env bash
# The benches' shared helpers: figure, run_ngspice and stopped. test_bench_lib.sh COMMON_SH
set -euo pipefail
common=$1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"
source "$common"

failures=0
check() {
  local what=$1
  shift
  if ! "$@"; then
    echo "FAIL: $what" >&2
    failures=$((failures + 1))
  fi
}

# figure: numbers as the benches print them pass, anything else stops with a message
prints() {
  [ "$(figure name "$1" 2> /dev/null)" = "name = $1" ]
}
refuses() {
  local status=0
  (figure name "$1") > out.txt 2> err.txt || status=$?
  [ "$status" = 1 ] && [ ! -s out.txt ] && grep -q "figure name is not a number" err.txt
}
for number in 0 1 -1 16 0.240 -100.2 -75.63894 .5 7. 1e-3 4.2E+09 +3; do
  check "figure prints $number" prints "$number"
done
for word in "" " " nan inf - 1.2.3 "3 ps" 1e five 0x10; do
  check "figure refuses '$word'" refuses "$word"
done

# run_ngspice: a deck with no operating point fails, from the log as well as the exit code
cat > no_op.sp <<'END'
no operating point: two sources in parallel
V1 n1 0 1
V2 n1 0 2
R1 n1 0 1k
.control
set num_threads=1
op
.endc
.end
END
cat > good.sp <<'END'
divider with an operating point
V1 n1 0 1
R1 n1 n2 1k
R2 n2 0 1k
.control
set num_threads=1
op
print v(n2)
.endc
.end
END
fails_on_deck() {
  ! (run_ngspice no_op.sp no_op.log) 2> err.txt && grep -q "no_op.sp" err.txt
}
log_matches() {
  ngspice -b no_op.sp > raw.log 2>&1 || true
  unrecovered raw.log | grep -i "dc solution failed" | grep -E -i "$ngspice_failures" > /dev/null
}
check "run_ngspice fails on a deck with no operating point" fails_on_deck
check "the failure pattern matches the line that ngspice 45 prints for a failed operating point" log_matches
check "run_ngspice passes a deck with an operating point" run_ngspice good.sp good.log

# stopped: a bench that gave no value, or no row at all, stopped; a missed row did not
printf 'row band_overlap, missed on the schematic: 7 %% (at least 10) at ss_hot\n' > missed.txt
printf 'row band_overlap, met on the schematic: 30 %%\nrow range_low, not measured: 1 of 1 runs gave no value\n' > gave_none.txt
printf 'SIGNOFF ERROR: no such bench\n' > no_rows.txt
check "a missed row is not a stop" eval '! stopped missed.txt'
check "a row with no value is a stop" stopped gave_none.txt
check "a log with no row is a stop" stopped no_rows.txt

if (( failures > 0 )); then
  echo "$failures checks failed" >&2
  exit 1
fi
