#!/usr/bin/env bash
# Cold start of the tune path and vslow: settling at the first count: tune_start.sh CORNER
set -euo pipefail
corner=${1:?usage: tune_start.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/tune_start_$corner
mkdir -p "$run"

bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$root/benches/lib/spiceinit.sh" "$run"
for block in bias recenter tune_converter pump_reference ring_cell ring vco; do
  cat "$root/spice/$block.sp"
done > "$run/netlist.sp"

cd "$run"
if ! ngspice -b "$root/benches/tune_start_tb.sp" > ngspice.log 2>&1; then
  echo "tune_start: ngspice failed, see $run/ngspice.log" >&2
  exit 1
fi
# ngspice can exit 0 after an abort or a failed measurement
if grep -qE '^Error|[Tt]imestep too small|aborted|failed!' ngspice.log; then
  echo "tune_start: ngspice reported an error, see $run/ngspice.log" >&2
  exit 1
fi

# distance from the final value at the first count
echo "corner = $corner"
awk -F' = ' '
  $1 ~ /^[a-z]+_(final|count)$/ { value[$1] = $2 }
  END {
    split("vmid gate tail vtune vslow", node, " ")
    for (k = 1; k <= 5; k++) {
      final = node[k] "_final"; count = node[k] "_count"
      if (!(final in value) || !(count in value)) { print "tune_start: no figure for " node[k] > "/dev/stderr"; exit 1 }
      error = 1e3 * (value[count] - value[final])
      printf "%s_error_mv = %.4g\n", node[k], error
      if (error < 0) error = -error
      if (error > worst) worst = error
    }
    printf "error_worst_mv = %.4g\n", worst
  }' ngspice.log
