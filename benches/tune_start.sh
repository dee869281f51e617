#!/usr/bin/env bash
# Cold start of the tune path and vslow: settling from precharge's fall to the first count
# tune_start.sh CORNER
set -euo pipefail
corner=${1:?usage: tune_start.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/common.sh"
run=$root/build/tune_start_$corner
mkdir -p "$run"

bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$root/benches/lib/spiceinit.sh" "$run"
for block in bias recenter tune_converter pump_reference ring_cell ring vco; do
  cat "$root/spice/$block.sp"
done > "$run/netlist.sp"

# the sequencer's cycle counts
sequencer=$root/rtl/tisane_sequencer.sv
cycles_of() {
  local count
  count=$(sed -n -E "s/.*localparam logic \[7:0\] $1 *= *8'd([0-9]+);.*/\1/p" "$sequencer")
  [[ -n $count ]] || die "no $1 in $sequencer"
  echo $((count + 1))
}
precharge_cycles=$(cycles_of PRECHARGE_LAST)
hold_cycles=$(cycles_of HOLD_LAST)
settle_cycles=$(cycles_of SETTLE_LAST)
window_cycles=$(cycles_of WINDOW_LAST)

# Times from the bias's turn-on, which is the hold's first cycle, at 300 MHz
period=3.3333e-9
at() { awk -v n="$1" -v p="$period" 'BEGIN { printf "%.4e", n * p }'; }
fall=$(at "$precharge_cycles")
count=$(at $((hold_cycles + settle_cycles)))
count_end=$(at $((hold_cycles + settle_cycles + window_cycles)))
sed -e "s/@PRECHARGE_FALL@/$fall/g" -e "s/@FIRST_COUNT@/$count/g" -e "s/@COUNT_END@/$count_end/g" \
  "$root/benches/tune_start_tb.sp" > "$run/tune_start.sp"

cd "$run"
run_ngspice tune_start.sp ngspice.log

# distance from the final value at precharge's fall, at the first count and over it
echo "corner = $corner"
echo "precharge_fall_ns = $(awk -v t="$fall" 'BEGIN { printf "%.1f", t * 1e9 }')"
echo "first_count_ns = $(awk -v t="$count" 'BEGIN { printf "%.1f", t * 1e9 }')"
awk -F' = ' '
  $1 ~ /^[a-z]+_(final|fall|count|window)$/ { value[$1] = $2 }
  END {
    split("vmid gate tail vtune vslow", node, " ")
    split("fall count window", when, " ")
    for (k = 1; k <= 5; k++) {
      final = node[k] "_final"
      if (!(final in value)) { print "tune_start: no settled " node[k] > "/dev/stderr"; exit 1 }
      for (w = 1; w <= 3; w++) {
        name = node[k] "_" when[w]
        if (!(name in value)) { print "tune_start: no figure for " name > "/dev/stderr"; exit 1 }
        error = 1e3 * (value[name] - value[final])
        printf "%s_%s_error_mv = %.4g\n", node[k], when[w], error
        if (w == 1) continue
        if (error < 0) error = -error
        if (error > worst) worst = error
      }
    }
    printf "count_error_worst_mv = %.4g\n", worst
  }' ngspice.log
cpu_now "$run"
printf 'cpu_s = %.1f\n' "$cpu"
