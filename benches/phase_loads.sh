#!/usr/bin/env bash
# Ring phase spacing with balanced, bare and unbalanced buffer loads: phase_loads.sh [CORNER]
set -euo pipefail
corner=${1:-tt}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
source "$ROOT/benches/lib/common.sh"
run=$ROOT/build/phase_loads_$corner
template=$ROOT/benches/phase_loads_tb.sp
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"

# band and control voltage near 4.8 GHz with the core's loads
case $corner in
  tt)      band=7; vctrl=0.34 ;;
  ss_hot)  band=4; vctrl=0.38 ;;
  ff_cold) band=7; vctrl=0.41 ;;
  *) die "unknown corner $corner" ;;
esac
band=${PHASE_LOADS_BAND:-$band}
vctrl=${PHASE_LOADS_VCTRL:-$vctrl}
stop=${PHASE_LOADS_STOP:-7e-9}
from=${PHASE_LOADS_FROM:-4e-9}

prepare_folder "$run"
bash "$ROOT/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$ROOT/benches/lib/kitcells.sh" "$run/kit.sp"
for block in ring_cell ring phase_buffer tx_buffer div2_tspc counter678; do
  echo ".include $ROOT/spice/$block.sp"
done > "$run/netlist.sp"
vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$run/header.sp")
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# deck NAME TAPS DUMMIES START_LINE CONTROL_LINES
deck() {
  sed -e "s|@BAND@|$band|" -e "s|@VCTRL@|$vctrl|" -e "s|@TAPS@|$2|" -e "s|@DUMMIES@|$3|" "$template" \
    | awk -v start="$4" -v control="$5" '
        $0 == "@START@" { print start; next }
        $0 == "@RUN@" { printf "%s", control; next }
        { print }' > "$run/$1.sp"
}

# start state
# The divider flops have no unique operating point and stop ngspice's, so every case starts
# with uic from the operating point of the bare ring and buffers. Each added buffer copy
# takes the state of the phase buffer on the same inputs.
deck start 0 0 "" "op"$'\n'"print all > $run/start.txt"$'\n'
run_ngspice "$run/start.sp" "$run/start.log"
[ -s "$run/start.txt" ] || die "no operating point in $run/start.txt"
start_state() {
  awk -v taps="$1" -v dummies="$2" '
    function ic(node, value) { printf ".ic v(%s)=%s\n", node, value }
    $2 == "=" && $1 !~ /#/ && $1 != "ph0" && $1 != "ph4" {
      ic($1, $3)
      if (taps && $1 ~ /^xphase0\./) ic("xdivider_buffer." substr($1, 9), $3)
      if (taps && $1 ~ /^xphase2\./) ic("xtx.xconv." substr($1, 9), $3)
      if (dummies && $1 ~ /^xphase1\./) ic("xdummy1." substr($1, 9), $3)
      if (dummies && $1 ~ /^xphase3\./) ic("xdummy3." substr($1, 9), $3)
    }' "$run/start.txt"
}

# cases
results=$run/spacing.txt
: > "$results"
for entry in balanced:1:1 bare:0:0 unbalanced:1:0; do
  IFS=: read -r name taps dummies <<< "$entry"
  start_state "$taps" "$dummies" > "$run/start_$name.sp"
  wave=$run/$name.txt
  control="save out0 out1 out2 out3 out4 out5 out6 out7"$'\n'
  control+="tran 1p $stop 0 1p uic"$'\n'
  control+="wrdata $wave out0 out1 out2 out3 out4 out5 out6 out7"$'\n'
  deck "$name" "$taps" "$dummies" ".include $run/start_$name.sp" "$control"
  run_ngspice "$run/$name.sp" "$run/$name.log"
  for k in 0 1 2 3 4 5 6 7; do
    "$measure" edges "$wave" "out$k" --level "$half" --from "$from" --to "$stop" > "$run/${name}_edges$k.txt" \
      || die "no edges on out$k in case $name (see $wave)"
  done
  echo "$name $run/${name}_edges" >> "$results"
done

# spacing figures
python3 - "$results" <<'PY'
import sys

def edges(path):
    return [float(line.split()[2]) * 1e-9 for line in open(path) if line.startswith("edge ")]

cases = {}
for line in open(sys.argv[1]):
    name, stem = line.split()
    phases = [edges(f"{stem}{k}.txt") for k in range(8)]
    periods = []
    errors = [[] for _ in range(8)]
    for start, end in zip(phases[0], phases[0][1:]):
        period = end - start
        times = [start]
        for k in range(1, 8):
            aim = start + k * period / 8
            times.append(min(phases[k], key=lambda t: abs(t - aim)))
        times.append(end)
        periods.append(period)
        for k in range(8):
            errors[k].append(times[k + 1] - times[k] - period / 8)
    if len(periods) < 10:
        sys.exit(f"phase_loads: only {len(periods)} periods in case {name}")
    mean = [sum(e) / len(e) * 1e12 for e in errors]
    worst = max(mean, key=abs)
    frequency = len(periods) / sum(periods) * 1e-9
    cases[name] = worst
    print(f"frequency_ghz_{name} = {frequency:.4f}")
    print(f"spacing_error_max_ps_{name} = {worst:.3f}")
    print(f"spacing_errors_ps_{name} = " + " ".join(f"{value:.3f}" for value in mean), file=sys.stderr)

for name in ("unbalanced", "balanced"):
    print(f"spacing_error_difference_ps_{name} = {abs(cases[name]) - abs(cases['bare']):.3f}")
PY
