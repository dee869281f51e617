#!/usr/bin/env bash
# Ring phase spacing with bare, partial and balanced buffer loads: phase_loads.sh [CORNER]
set -euo pipefail
corner=${1:-tt}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
source "$ROOT/benches/lib/common.sh"
run=$ROOT/build/phase_loads_$corner
template=$ROOT/benches/phase_loads_tb.sp
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"

target_ghz=4.8
stop=${PHASE_LOADS_STOP:-7e-9}
from=${PHASE_LOADS_FROM:-4e-9}

prepare_folder "$run"
bash "$ROOT/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$ROOT/benches/lib/kitcells.sh" "$run/kit.sp"
for block in ring_cell bias tune_converter pump_reference recenter ring vco phase_buffer tx_buffer div2_tspc counter678; do
  echo ".include $ROOT/spice/$block.sp"
done > "$run/netlist.sp"
vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$run/header.sp")
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# band and control voltage for 4.8 GHz, as the band search and the loop would set them
SIGNOFF_HEADER=$run/header.sp SIGNOFF_NETLIST=$run/netlist.sp \
  bash "$ROOT/benches/lib/operating_point.sh" "$run/operating_point" "$target_ghz" secant > "$run/operating_point.out" \
  || die "no band and control voltage for $target_ghz GHz (see $run/operating_point.out)"
band=$(value band < "$run/operating_point.out")
vctrl=$(value vctrl_v < "$run/operating_point.out")

# deck NAME BUFFERS COPIES DUMMIES KICK START_LINE CONTROL_LINES
deck() {
  sed -e "s|@BAND@|$band|" -e "s|@VCTRL@|$vctrl|" -e "s|@BUFFERS@|$2|" -e "s|@COPIES@|$3|" \
      -e "s|@DUMMIES@|$4|" -e "s|@KICK@|$5|" "$template" \
    | awk -v start="$6" -v control="$7" '
        $0 == "@START@" { print start; next }
        $0 == "@RUN@" { printf "%s", control; next }
        { print }' > "$run/$1.sp"
}

# start state
# The whole deck's operating point does not converge from zero, nor cleanly from the shared
# step's solution with the divider's latches, so every case starts from the oscillator's own,
# found without the loads, and a kick on stage 0. The loads are AC coupled and do not move it.
# Each case holds every named node at that state while ngspice solves the transistors' internal
# drain nodes, and only then starts. A uic start is avoided, because those internal nodes,
# which no .ic can name, then start at 0 V, and the kick left the bias block and the tail line
# off their operating point for more than 10 ns.
deck start 0 0 0 0 "* from zero" "op"$'\n'"print all > $run/start.txt"$'\n'
run_ngspice "$run/start.sp" "$run/start.log"
awk '$2 == "=" && $1 !~ /#|_src$/ { printf ".ic v(%s)=%s\n", $1, $3 }' "$run/start.txt" > "$run/start.ic"
grep -q "^\.ic v(vdd_ring)=" "$run/start.ic" && grep -q "^\.ic v(vdd_load)=" "$run/start.ic" \
  || die "no supplies in the operating point $run/start.txt"

# held_state CASE: .ic of every named node of the case's deck
# The oscillator's nodes take the operating point and the loads' nodes the case's first uic
# point. That point cannot serve for the oscillator, because the internal nodes at 0 V have
# already pulled the bias block off by then (pgate by 80 mV at tt).
held_state() {
  python3 - "$run/start.ic" "$run/$1_initial.txt" "$run/$1.ic" <<'PY'
import sys

solved, source, target = sys.argv[1:4]
held = {}
for line in open(solved):
    name, value = line.split("(", 1)[1].split(")=")
    held[name] = value.strip()
rows = [line.split() for line in open(source) if line.strip()]
if len(rows) < 2 or len(rows[0]) != len(rows[1]):
    sys.exit(f"phase_loads: no initial state in {source}")
driven = {"time", "vdd_ring", "vdd_load", "vctrl"}
with open(target, "w") as out:
    for name, value in zip(rows[0], rows[1]):
        if "#" not in name and not name.endswith("_src") and name not in driven:
            out.write(f".ic v({name})={held.get(name, value)}\n")
PY
}

# cases
results=$run/spacing.txt
: > "$results"
for entry in bare:0:0 copies:1:0 balanced:1:1; do
  IFS=: read -r name copies dummies <<< "$entry"
  wave=$run/$name.txt
  deck "${name}_initial" 1 "$copies" "$dummies" 0 ".include $run/start.ic" \
    "tran 1p 1p 0 1p uic"$'\n'"wrdata $run/${name}_initial.txt all"$'\n'
  run_ngspice "$run/${name}_initial.sp" "$run/${name}_initial.log"
  held_state "$name"
  control="save out0 out1 out2 out3 out4 out5 out6 out7"$'\n'
  control+="tran 1p $stop 0 1p"$'\n'
  control+="wrdata $wave out0 out1 out2 out3 out4 out5 out6 out7"$'\n'
  deck "$name" 1 "$copies" "$dummies" 0.4m ".include $run/$name.ic" "$control"
  run_ngspice "$run/$name.sp" "$run/$name.log"
  for k in 0 1 2 3 4 5 6 7; do
    "$measure" edges "$wave" "out$k" --level "$half" --from "$from" --to "$stop" > "$run/${name}_edges$k.txt" \
      || die "no edges on out$k in case $name (see $wave)"
  done
  echo "$name $run/${name}_edges" >> "$results"
done

# spacing figures
python3 - "$results" <<'PY' | tee "$run/figures.txt"
import sys

def edges(path):
    return [float(line.split()[2]) * 1e-9 for line in open(path) if line.startswith("edge ")]

cases = {}
frequencies = {}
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
    frequencies[name] = frequency
    print(f"frequency_ghz_{name} = {frequency:.4f}")
    print(f"spacing_error_max_ps_{name} = {worst:.3f}")
    print(f"spacing_errors_ps_{name} = " + " ".join(f"{value:.3f}" for value in mean), file=sys.stderr)

for name in ("copies", "balanced"):
    print(f"spacing_error_difference_ps_{name} = {abs(cases[name]) - abs(cases['bare']):.3f}")
print(f"f_reached_ghz = {frequencies['balanced']:.4f}")
PY
reached=$(value f_reached_ghz < "$run/figures.txt")
awk -v f="$reached" -v t="$target_ghz" 'BEGIN { exit !((f - t) ^ 2 <= (0.005 * t) ^ 2) }' \
  || die "the balanced case reaches $reached GHz at band $band and vctrl = $vctrl V, more than 0.5 % from $target_ghz GHz"
