#!/usr/bin/env bash
# Kvco over the mismatch seeds of the tune path: model_kvco_seeds.sh TUNING_CSV TABLE_OUT
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
tuning=${1:?usage: model_kvco_seeds.sh TUNING_CSV TABLE_OUT}
table=${2:?usage: model_kvco_seeds.sh TUNING_CSV TABLE_OUT}
measure=$ROOT/build/bin/tisane-measure
draws=$ROOT/benches/lib/mismatch_draws.py
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
[ -s "$tuning" ] || die "no tuning table at $tuning"
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)

# corner values
mismatch_settings "$header"
half_span=0.05
read -r v_low v_high < <(awk -v vdd="$vdd" -v d="$half_span" 'BEGIN { printf "%.4f %.4f\n", vdd / 2 - d, vdd / 2 + d }')

# bands whose mid-window frequency lies nearest 4.8 and 3.6 GHz
# Each band's step is 1/50 of its nominal period at the upper point, and its runs hold three
# nominal periods at the lower point after the kick, so a seed down to two thirds of the
# nominal frequency still gives a whole period. A slower seed is run again for longer below.
from=0.3e-9
plan=$(python3 - "$tuning" "$v_low" "$v_high" "$from" <<'PY'
import csv
import math
import sys

path, v_low, v_high, start = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
curves = {}
for row in csv.DictReader(open(path)):
    curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))

def at(points, v):
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= v <= v1:
            return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
    sys.exit(f"model_kvco_seeds.sh: {path} does not reach {v} V")

if not curves:
    sys.exit(f"model_kvco_seeds.sh: no tuning points in {path}")
middles = {band: at(points, (v_low + v_high) / 2) for band, points in curves.items()}
chosen = [min(middles, key=lambda band: abs(middles[band] - target)) for target in (4.8, 3.6)]
for band in dict.fromkeys(chosen):
    f_low, f_high = at(curves[band], v_low), at(curves[band], v_high)
    step_ps = max(1, math.floor(1e3 / f_high / 50))
    stop_ns = math.ceil((start * 1e9 + 3 / f_low) * 100) / 100
    print(band, f"{step_ps}p", f"{stop_ns:.2f}n")
PY
) || die "no bands chosen from $tuning"
bands=$(awk '{ printf "%s ", $1 }' <<< "$plan")

# parents and ring loads as in the ring bench
extra=""
sources=("$netlist")
for block in ring vco phase_buffer; do
  if ! grep -qiE "^\.subckt +$block " "$netlist"; then
    extra+=".include $ROOT/spice/$block.sp"$'\n'
    sources+=("$ROOT/spice/$block.sp")
  fi
done
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kitcells.sp"
bash "$ROOT/benches/lib/ring_load.sh" "$dir/kitcells.sp" "$dir/ring_load.sp" lumped

# deck NAME BAND CONTROL_FILE
# One kick on stage 0 starts the ring from the operating point of every run. The supplies and
# the hold stay at DC, as in the ring bench's tuning runs.
deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@LOAD@|$dir/ring_load.sp|" \
      -e "s|@BAND@|$2|g" -e "s|@RING_STEP@||" -e "s|@HOLD_STEP@||" "$ROOT/benches/ring_tb.sp" \
    | awk -v extra="$extra" -v control="$3" '
        $0 == "@EXTRA@" { printf "%s", extra; next }
        $0 == "@KICK@" { print "Ikick0 ph4 ph0 PULSE(0 0.4m 10p 5p 5p 20p 1)"; next }
        $0 == "@RUNS@" { while ((getline line < control) > 0) print line; next }
        { print }' > "$dir/$1.sp"
}

# operating point once
# Every run starts from this solution as a nodeset, so the altered runs skip gmin stepping.
first_band=${bands%% *}
printf 'alter vctrl dc=%s\nop\nprint all > %s/op.txt\n' "$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')" "$dir" \
  > "$dir/op.control"
deck op "$first_band" "$dir/op.control"
run_ngspice "$dir/op.sp" "$dir/op.log"
awk '$2 == "=" && $1 ~ /^[a-z0-9_.]+$/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' "$dir/op.txt" > "$dir/nodeset.sp"
[ -s "$dir/nodeset.sp" ] || die "no operating point in $dir/op.txt"
extra+=".include $dir/nodeset.sp"$'\n'

# mismatch draws
# The tune path alone: every transistor of the tune converter, the ring's tune and tail legs
# (found as the ring's transistors gated by its vtune and vtail ports) and the bias block's tail
# reference, whose devices are named tail_*. Everything else stays nominal.
python3 "$draws" devices "$dir/op.sp" "${sources[@]}" --kit "$dir/kitcells.sp" \
  --take tune_converter --take ring:gate=vtune,vtail --take 'bias:name=^ntail_' \
  > "$dir/devices.txt" 2> "$dir/devices.log" || die "$(cat "$dir/devices.log")"
# KVCO_SEEDS_ONLY, a pattern on the device path, keeps the draws of a subset and zeroes the rest.
# It is for runs by hand that split Kvco's spread among the devices, and no bench sets it.
only=${KVCO_SEEDS_ONLY:-.}
python3 "$draws" draws "$dir/devices.txt" --sigma "$vt_sigma" --runs "$runs" --seed-base "$seed_base" \
  --only "$only" > "$dir/draws.csv" || die "no mismatch draws"

# alters RUN: the run's delvtrand on every drawn device, zero for the nominal run
alters() {
  if (( $1 == 0 )); then
    awk '{ print "alter " $1 " delvtrand=0" }' "$dir/devices.txt"
  else
    awk -F, -v run="$1" '$1 == run { print "alter " $3 " delvtrand=" $5 }' "$dir/draws.csv"
  fi
}

# point RUN SIDE STEP STOP: one run's control lines at one end
point() {
  alters "$1"
  [ "$2" = low ] && echo "alter vctrl dc=$v_low" || echo "alter vctrl dc=$v_high"
  echo "tran $3 $4"
  echo "let ring_diff = v(ph0) - v(ph4)"
  echo "wrdata $dir/band${band}_run${1}_$2.txt ring_diff"
}

# session NAME: every band's control file NAME_BAND, one ngspice a band side by side
session() {
  local pids=() pid status=0
  for band in $bands; do
    [ -s "$dir/$1_$band.control" ] || continue
    deck "$1_$band" "$band" "$dir/$1_$band.control"
    run_ngspice "$dir/$1_$band.sp" "$dir/$1_$band.log" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  (( status == 0 )) || die "a Kvco session failed (see $dir/$1_*.log)"
}

# measure_point BAND RUN SIDE STOP: frequency in GHz from the rising crossings after the kick and
# the last crossing in ns, nothing when there is no whole period
measure_point() {
  local edges
  if ! edges=$("$measure" edges "$dir/band${1}_run${2}_$3.txt" ring_diff --level 0 --from "$from" --to "$4" 2>&1); then
    grep -q "no rising edge" <<< "$edges" || { echo "$edges" >&2; return 1; }
    edges=""
  fi
  awk '$1 == "edge" { count++; if (count == 1) first = $3; last = $3 }
    END { if (count >= 2) printf "%.6f %s\n", (count - 1) / (last - first), last }' <<< "$edges"
}

# one session a band, run 0 nominal
while read -r band step stop; do
  {
    for run in $(seq 0 "$runs"); do
      point "$run" low "$step" "$stop"
      point "$run" high "$step" "$stop"
    done
    echo "rusage"
  } > "$dir/first_$band.control"
done <<< "$plan"
session first

# seeds too slow for a whole period run again, twice as long after the kick
: > "$dir/frequency.txt"
: > "$dir/again.txt"
while read -r band step stop; do
  : > "$dir/again_$band.control"
  for run in $(seq 0 "$runs"); do
    for side in low high; do
      [ -s "$dir/band${band}_run${run}_$side.txt" ] || die "no waveform for band $band, run $run at the $side point"
      f=$(measure_point "$band" "$run" "$side" "${stop%n}e-9") || die "cannot read the waveform of band $band, run $run"
      if [ -n "$f" ]; then
        echo "$band $run $side $f $dir/band${band}_run${run}_$side.txt" >> "$dir/frequency.txt"
      else
        longer=$(awk -v from="$from" -v stop="${stop%n}" 'BEGIN { printf "%.2fn", 2 * stop - from * 1e9 }')
        point "$run" "$side" "$step" "$longer" >> "$dir/again_$band.control"
        echo "$band $run $side $longer" >> "$dir/again.txt"
      fi
    done
  done
done <<< "$plan"
if [ -s "$dir/again.txt" ]; then
  session again
  while read -r band run side longer; do
    f=$(measure_point "$band" "$run" "$side" "${longer%n}e-9") || die "cannot read the waveform of band $band, run $run"
    [ -n "$f" ] || die "band $band does not oscillate in run $run at the $side point (see $dir/band${band}_run${run}_$side.txt)"
    echo "$band $run $side $f $dir/band${band}_run${run}_$side.txt" >> "$dir/frequency.txt"
  done < "$dir/again.txt"
fi

# table and figures
times > "$dir/times.txt"
python3 - "$dir/frequency.txt" "$runs" "$seed_base" "$v_low" "$v_high" "$dir/times.txt" "$table" "$dir/again.txt" <<'PY'
import sys

frequency_path, runs, seed_base, v_low, v_high, times_path, table_path, again_path = sys.argv[1:9]
runs, seed_base = int(runs), int(seed_base)
v_low, v_high = float(v_low), float(v_high)

def swing(path, f_ghz, last_ns):
    # differential swing over the last whole period
    rows = [line.split() for line in open(path)][1:]
    values = [float(row[1]) for row in rows if last_ns - 1 / f_ghz <= float(row[0]) * 1e9 <= last_ns]
    return max(values) - min(values)

points = {}
for line in open(frequency_path):
    band, run, side, f, last, wave = line.split()
    points[int(band), int(run), side] = (float(f), swing(wave, float(f), float(last)))

def middle(band, run):
    return (points[band, run, "low"][0] + points[band, run, "high"][0]) / 2

lines = ["table kvco_seeds  # Kvco of a mismatch seed over the nominal, same band and vctrl",
         "seed band kvco_scale"]
figures = []
for band in sorted({key[0] for key in points}):
    kvco = {}
    for run in range(runs + 1):
        (f_low, swing_low), (f_high, swing_high) = points[band, run, "low"], points[band, run, "high"]
        for side, level in (("low", swing_low), ("high", swing_high)):
            # A ring that dies away still crosses a few times, so its swing is held to the nominal's.
            if level < 0.5 * points[band, 0, side][1]:
                sys.exit(f"model_kvco_seeds.sh: band {band} run {run} at the {side} point swings {level:.3f} V, "
                         "under half the nominal run's")
        kvco[run] = (f_high - f_low) / (v_high - v_low)
        if not kvco[run] > 0:
            sys.exit(f"model_kvco_seeds.sh: band {band} run {run} has Kvco {kvco[run]:.4g} GHz/V")
    scales = [kvco[run] / kvco[0] for run in range(1, runs + 1)]
    for run, scale in enumerate(scales, start=1):
        lines.append(f"{run + 1000 * seed_base} {band} {scale:.4f}")
    mean = sum(scales) / len(scales)
    sigma = (sum((s - mean) ** 2 for s in scales) / max(len(scales) - 1, 1)) ** 0.5
    figures += [(f"kvco_nominal_band{band}_ghz_per_v", kvco[0]),
                (f"kvco_scale_min_band{band}", min(scales)),
                (f"kvco_scale_max_band{band}", max(scales)),
                (f"kvco_scale_sigma_pct_band{band}", 100 * sigma),
                (f"f_nominal_band{band}_ghz", middle(band, 0))]
    # the seeds move the frequency at a fixed band and vctrl as well
    shifts = [middle(band, run) / middle(band, 0) for run in range(1, runs + 1)]
    figures += [(f"f_scale_min_band{band}", min(shifts)), (f"f_scale_max_band{band}", max(shifts))]
lines.append("end")
with open(table_path, "w") as out:
    out.write("\n".join(lines) + "\n")

def seconds(word):
    minutes, rest = word.rstrip("s").split("m")
    return 60 * float(minutes) + float(rest)

children = open(times_path).read().split("\n")[1].split()
figures.append(("runs", runs))
figures.append(("runs_again", sum(1 for line in open(again_path) if line.strip())))
figures.append(("cpu_s", seconds(children[0]) + seconds(children[1])))
for name, value in figures:
    print(f"{name} = {value:.4g}")
PY
