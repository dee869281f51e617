#!/usr/bin/env bash
# Hold start of the loop filter and search voltage: hold_start.sh CORNER
set -euo pipefail
corner=${1:?usage: hold_start.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/hold_start_$corner
mkdir -p "$run"

bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$root/benches/lib/spiceinit.sh" "$run"
bash "$root/benches/lib/kitcells.sh" "$run/kit.sp"
cat > "$run/netlist.sp" <<END
.include $root/spice/search_voltage.sp
.include $root/spice/loop_filter.sp
END

cd "$run"
if ! ngspice -b "$root/benches/hold_start_tb.sp" > ngspice.log 2>&1; then
  echo "hold_start: ngspice failed, see $run/ngspice.log" >&2
  exit 1
fi
# ngspice can exit 0 after an abort or a failed measurement
if grep -qE '^Error|[Tt]imestep too small|aborted|failed!' ngspice.log; then
  echo "hold_start: ngspice reported an error, see $run/ngspice.log" >&2
  exit 1
fi

figures=$(grep -E '^[a-z0-9_]+ = ' ngspice.log)
echo "corner = $corner"
echo "$figures"

# worst start against a quarter count
echo "$figures" | awk -F' = ' '
  { value[$1] = $2 }
  END {
    worst = value["error_from_zero_mv"]; if (worst < 0) worst = -worst
    high = value["error_from_vdd_mv"]; if (high < 0) high = -high
    if (high > worst) worst = high
    if (value["quarter_count_mv"] == "" || value["error_from_zero_mv"] == "" || value["error_from_vdd_mv"] == "") exit 1
    printf "error_worst_mv = %.4g\n", worst
    printf "under_quarter_count = %d\n", (worst < value["quarter_count_mv"]) ? 1 : 0
  }'
