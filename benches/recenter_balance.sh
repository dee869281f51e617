#!/usr/bin/env bash
# Balance point of the re-centering path over the mismatch seeds: recenter_balance.sh CORNER
set -euo pipefail
corner=${1:?usage: recenter_balance.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/common.sh"
run=$root/build/recenter_balance_$corner${TEMP:+_t$TEMP}${VDD:+_v$VDD}
rm -rf "$run"
mkdir -p "$run"

bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$root/benches/lib/spiceinit.sh" "$run"
cat "$root/spice/bias.sp" "$root/spice/recenter.sp" > "$run/netlist.sp"
cd "$run"
vdd=$(sed -n -E 's/^\.param vdd=([0-9.]+).*/\1/p' header.sp)
sigma=$(sed -n -E 's/^\.param vt_sigma=([0-9.]+).*/\1/p' header.sp)
runs=$(sed -n -E 's/^\.param mismatch_runs=([0-9]+).*/\1/p' header.sp)
[ -n "$vdd" ] && [ -n "$sigma" ] && [ -n "$runs" ] || die "header.sp lacks vdd, vt_sigma or mismatch_runs"

# the path's own transistors, seeded as the other mismatch benches are
: > runs.control
python3 "$root/benches/lib/mismatch_draws.py" devices "$root/benches/recenter_balance_tb.sp" netlist.sp \
  --take recenter > devices.txt 2> devices.log || die "no device list (see $run/devices.log)"
python3 "$root/benches/lib/mismatch_draws.py" draws devices.txt --sigma "$sigma" --runs "$runs" > draws.csv \
  || die "no mismatch draws"

# nominal first, then each seed from the nominal solution
sweep="dc vctrl $(awk -v v="$vdd" 'BEGIN { printf "%.4f %.4f 0.0025", v / 2 - 0.1, v / 2 + 0.1 }')"
{
  echo "$sweep"
  echo "wrdata $run/seed0.txt i(vslow)"
  for seed in $(seq 1 "$runs"); do
    awk -F, -v run="$seed" '$1 == run { print "alter " $3 " delvtrand=" $5 }' draws.csv
    echo "$sweep"
    echo "wrdata $run/seed$seed.txt i(vslow)"
  done
  echo "rusage all"
} > runs.control
awk '$0 == "@RUNS@" { while ((getline line < "runs.control") > 0) print line; next } { print }' \
  "$root/benches/recenter_balance_tb.sp" > balance.sp
run_ngspice balance.sp ngspice.log

# vctrl where the integrator's current crosses zero, against mid-window
echo "corner = $corner"
echo "vdd_v = $vdd"
for seed in $(seq 0 "$runs"); do
  awk -v seed="$seed" -v mid="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
    NR > 1 && n++ && (last_i < 0) != ($2 < 0) { printf "%d %.2f\n", seed, 1e3 * (last_v + (0 - last_i) * ($1 - last_v) / ($2 - last_i) - mid); found = 1; exit }
    NR > 1 { last_v = $1; last_i = $2 }
    END { if (!found) exit 1 }' "seed$seed.txt" || die "seed $seed has no balance point within 100 mV of mid-window"
done > balance.txt
awk '$1 == 0 { printf "balance_nominal_mv = %s\n", $2; next }
  { n++; sum += $2; sq += $2 * $2; if (n == 1 || ($2 < 0 ? -$2 : $2) > worst) { worst = ($2 < 0 ? -$2 : $2); signed = $2 } }
  END { mean = sum / n; printf "balance_mean_mv = %.2f\nbalance_sigma_mv = %.2f\nbalance_worst_mv = %s\nseeds = %d\n", mean, sqrt((sq - n * mean * mean) / (n - 1)), signed, n }' balance.txt
cpu_now "$run"
printf 'cpu_s = %.1f\n' "$cpu"
