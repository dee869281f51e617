#!/usr/bin/env bash
# Phase spacing and duty cycle at 4.8 GHz over the mismatch seeds
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)
target_ghz=4.8
step=3p

# corner values
mismatch_settings "$header"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# Seeds: run k of 1 to mismatch_runs draws with seed k + 1000 * SIGNOFF_SEED (0 by hand). Each
# device's delvtrand is a Gaussian of vt_sigma over the root of its fin count, from a generator
# seeded with the run's seed and the device's path. PHASES_MISMATCH, a pattern on the device
# path, keeps the other devices nominal, for finding which devices matter.
only=${PHASES_MISMATCH:-.}

# blocks the netlist leaves out
extra=""
includes=()
for block in ring vco tx_buffer phase_buffer div2_tspc; do
  if ! grep -qiE "^\.subckt +$block " "$netlist"; then
    extra+=".include $ROOT/spice/$block.sp"$'\n'
    includes+=("$ROOT/spice/$block.sp")
  fi
done
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kit.sp"

# reach over the seeds, side by side with the phase runs
# The same seeds with every device of the oscillator drawn, the bias block and tune path too: the
# band search for 3.6 and 4.8 GHz in the hold, then the band found out of the hold at both ends of
# the window. It shares nothing with the runs below.
bash "$ROOT/benches/lib/reach_seeds.sh" "$dir/reach" > "$dir/reach.out" &
reach_pid=$!
trap 'stop_tree $reach_pid' EXIT

# band and control voltage for 4.8 GHz, as the band search and the loop would set them
bash "$ROOT/benches/lib/operating_point.sh" "$dir/operating_point" "$target_ghz" secant > "$dir/operating_point.out" \
  || die "no band and control voltage for $target_ghz GHz (see $dir/operating_point.out)"
band=$(value band < "$dir/operating_point.out")
vctrl=$(value vctrl_v < "$dir/operating_point.out")
figure search_v "$(value search_v < "$dir/operating_point.out")"

# deck NAME LOADS KICK VCTRL START_LINE RUNS_FILE
deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@KIT@|$dir/kit.sp|" \
      -e "s|@BAND@|$band|" -e "s|@LOADS@|$2|" -e "s|@KICK@|$3|" -e "s|@VCTRL@|$4|" \
      -e "s|@START@|$5|" "$ROOT/benches/phases_tb.sp" \
    | awk -v extra="$extra" -v runs="$6" '
        $0 == "@EXTRA@" { printf "%s", extra; next }
        $0 == "@RUNS@" { while ((getline line < runs) > 0) print line; next }
        { print }' > "$dir/$1.sp"
}

# initial_state WRDATA_FILE IC_FILE
# Every node but the driven ones takes its value from the last row, and the run's own operating
# point then holds them there, so a new run carries on from the old one's waveforms.
initial_state() {
  python3 - "$1" "$2" <<'PY'
import sys

source, target = sys.argv[1:3]
lines = open(source).read().split("\n")
rows = [line.split() for line in lines if line.strip()]
if len(rows) < 2:
    sys.exit(f"phases.sh: no waveform in {source}")
names, values = rows[0], rows[-1]
if len(names) != len(values):
    sys.exit(f"phases.sh: last row of {source} does not match its names")
driven = {"time", "vdd", "vdd_load", "vctrl", "vctrl_src", "band0_src", "band1_src", "band2_src"}
with open(target, "w") as out:
    for name, value in zip(names, values):
        if "#" not in name and name not in driven:
            out.write(f".ic v({name})={value}\n")
PY
}

# oscillator operating point
# It starts from the shared step's solution at the same band and vctrl, whose ring nodes are
# named ph0 to ph7 there.
awk '$2 == "=" && $1 ~ /^(xvco\.[a-z0-9_.]+|ph[0-7]|vbn|vbp|vslow|vc_hold|power_down|vctrl)$/ {
  name = $1; sub(/^ph/, "ring", name); printf ".nodeset v(%s)=%s\n", name, $3 }' \
  "$dir/operating_point/lock.txt" > "$dir/lock.nodeset"
cat > "$dir/operating_point.control" <<END
op
print all > $dir/operating_point.txt
END
deck operating_point 0 0 "$vctrl" ".include $dir/lock.nodeset" "$dir/operating_point.control"
run_ngspice "$dir/operating_point.sp" "$dir/operating_point.log"

# The supplies stay in the .ic, because under uic a node left out starts at 0 V, and every
# capacitor tied to vdd would then kick its other node by a whole vdd when the supply comes up.
awk '$2 == "=" && $1 !~ /#|_src$/ { printf ".ic v(%s)=%s\n", $1, $3 }' \
  "$dir/operating_point.txt" > "$dir/operating_point.ic"
grep -q "^\.ic v(vdd)=" "$dir/operating_point.ic" && grep -q "^\.ic v(vdd_load)=" "$dir/operating_point.ic" \
  || die "no supplies in the operating point $dir/operating_point.txt"

# start state
# The loaded deck's operating point fails at ff_cold even from that solution, so the start
# holds every named node while ngspice solves the transistors' internal drain nodes. The
# oscillator's nodes take its operating point, and the loads' nodes the first time point of a
# uic run. The loads are AC coupled and do not move the oscillator. A uic start itself is
# avoided, because the internal nodes, which no .ic can name, then start at 0 V, and the kick
# left the bias block and the tail line off their operating point for more than 10 ns.
cat > "$dir/initial.control" <<END
tran 1p 1p 0 1p uic
wrdata $dir/initial_state.txt all
END
deck initial 1 0 "$vctrl" ".include $dir/operating_point.ic" "$dir/initial.control"
run_ngspice "$dir/initial.sp" "$dir/initial.log"
python3 - "$dir/operating_point.ic" "$dir/initial_state.txt" "$dir/start.init" <<'PY'
import sys

solved, source, target = sys.argv[1:4]
held = {}
for line in open(solved):
    name, value = line.split("(", 1)[1].split(")=")
    held[name] = value.strip()
rows = [line.split() for line in open(source) if line.strip()]
if len(rows) < 2 or len(rows[0]) != len(rows[1]):
    sys.exit(f"phases.sh: no initial state in {source}")
driven = {"time", "vdd", "vdd_load", "vctrl"}
with open(target, "w") as out:
    for name, value in zip(rows[0], rows[1]):
        if "#" not in name and not name.endswith("_src") and name not in driven:
            out.write(f".ic v({name})={held.get(name, value)}\n")
PY

# start-up at the control voltage, with a current kick on stage 0
cat > "$dir/start.control" <<END
tran $step 1.6n 0.7n $step
wrdata $dir/start_state.txt all
let rise0 = v(phase0)
wrdata $dir/start_wave.txt rise0
rusage
END
deck start 1 0.4m "$vctrl" ".include $dir/start.init" "$dir/start.control"
run_ngspice "$dir/start.sp" "$dir/start.log"
"$measure" frequency "$dir/start_wave.txt" rise0 --level "$half" --from 0.8e-9 --to 1.6e-9 > /dev/null \
  || die "phase 0 does not toggle in the start-up run (see $dir/start_wave.txt)"

# settling
initial_state "$dir/start_state.txt" "$dir/start.ic"
cat > "$dir/settle.control" <<END
tran $step 2n 1.9n $step
wrdata $dir/settle_state.txt all
rusage
END
deck settle 1 0 "$vctrl" ".include $dir/start.ic" "$dir/settle.control"
run_ngspice "$dir/settle.sp" "$dir/settle.log"
initial_state "$dir/settle_state.txt" "$dir/settle.ic"

# mismatch draws
# Run 0 is nominal. Every transistor of the ring, the buffers and the divider gets its own
# delvtrand through alter, by its flattened name. The kit's receiver cells stay nominal, and so
# do the bias block, tune converter, re-centering path and the vco's precharge, which drive
# every tail alike through vtune and the tail line, so the loop takes their offsets out. In the
# hold the precharge shorts the tail line's filter, and such an offset then reaches the ring
# within a run: with them drawn, a seed tuned to 4.8 GHz drifted to 4.35 GHz at ff_cold.
python3 "$ROOT/benches/lib/mismatch_draws.py" devices "$dir/start.sp" "$netlist" "${includes[@]}" --kit "$dir/kit.sp" \
  > "$dir/devices.txt" || die "no transistor list for the mismatch runs"
[ -s "$dir/devices.txt" ] || die "no transistors found for the mismatch runs"
python3 "$ROOT/benches/lib/mismatch_draws.py" draws "$dir/devices.txt" --sigma "$vt_sigma" --runs "$runs" \
  --seed-base "$seed_base" --only "^(?!n\.xvco\.(?!xring\.)).*?(?:$only)" > "$dir/draws.csv" \
  || die "no mismatch draws"

# alters RUN: the run's delvtrand lines, none for the nominal run
alters() {
  awk -F, -v run="$1" '$1 == run { print "alter " $3 " delvtrand=" $5 }' "$dir/draws.csv"
}

# in_parts NAME runs NAME_part1 to NAME_part3.control side by side, each from the settled state
# Run k goes to part k mod 3 + 1, so the nominal run, which alters nothing, comes first in its
# session, and every later run alters all the devices drawn.
in_parts() {
  local part commands=()
  for part in 1 2 3; do
    echo "rusage" >> "$dir/$1_part$part.control"
    deck "$1_part$part" 1 0 "$vctrl" ".include $dir/settle.ic" "$dir/$1_part$part.control"
    commands+=("run_ngspice $dir/$1_part$part.sp $dir/$1_part$part.log")
  done
  side_by_side 3 "${commands[@]}" || die "the $1 runs failed (see $dir/$1_part*.log)"
}

# control voltage of each run
# Mismatch in the bias and tune path moves the frequency by several percent, and the loop
# would take that out, so each run is brought back to 4.8 GHz with one secant step. The
# slope comes from a nominal run 20 mV away, because the tuning curve bends.
nudge=$(awk -v v="$vctrl" -v vdd="$vdd" 'BEGIN { printf "%.4f", (v + 0.02 <= vdd - 0.2) ? v + 0.02 : v - 0.02 }')
for part in 1 2 3; do : > "$dir/tune_part$part.control"; done
for run in $(seq 0 "$runs"); do
  {
    alters "$run"
    echo "tran $step 0.9n 0.2n $step"
    echo "let rise0 = v(phase0)"
    echo "wrdata $dir/tune$run.txt rise0"
    if (( run == 0 )); then
      echo "alter vctrl dc=$nudge"
      echo "tran $step 0.9n 0.2n $step"
      echo "let rise0 = v(phase0)"
      echo "wrdata $dir/tune_slope.txt rise0"
      echo "alter vctrl dc=$vctrl"
    fi
  } >> "$dir/tune_part$((run % 3 + 1)).control"
done
in_parts tune
f_nominal=$("$measure" frequency "$dir/tune0.txt" rise0 --level "$half" --from 0.2e-9 --to 0.9e-9 | value frequency_ghz) \
  || die "phase 0 does not toggle in the nominal run (see $dir/tune0.txt)"
f_nudge=$("$measure" frequency "$dir/tune_slope.txt" rise0 --level "$half" --from 0.2e-9 --to 0.9e-9 | value frequency_ghz) \
  || die "phase 0 does not toggle in the slope run (see $dir/tune_slope.txt)"
figure f_reached_ghz "$f_nominal"
awk -v f="$f_nominal" -v target="$target_ghz" 'BEGIN { exit !((f - target) ^ 2 <= (0.005 * target) ^ 2) }' \
  || die "the nominal run reaches $f_nominal GHz at band $band and vctrl = $vctrl V, more than 0.5 % from $target_ghz GHz"
slope=$(awk -v v0="$vctrl" -v f0="$f_nominal" -v v1="$nudge" -v f1="$f_nudge" 'BEGIN { printf "%.4f", (f1 - f0) / (v1 - v0) }')
awk -v slope="$slope" 'BEGIN { exit !(slope > 0) }' || die "the tuning slope near $vctrl V is not positive ($slope GHz/V)"
: > "$dir/tune_frequency.txt"
for run in $(seq 0 "$runs"); do
  f=$("$measure" frequency "$dir/tune$run.txt" rise0 --level "$half" --from 0.2e-9 --to 0.9e-9 | value frequency_ghz) \
    || die "phase 0 does not toggle in run $run (see $dir/tune$run.txt)"
  echo "$run $f" >> "$dir/tune_frequency.txt"
done

# A run that cannot reach 4.8 GHz inside the window moves to the next band, as the band search
# would move that part. Its control voltage there comes from the nominal run's line through
# vctrl, scaled by the run's own offset from it and by the band step that the search's trials
# measured at the search voltage.
python3 - "$dir/operating_point/search.csv" "$dir/tune_frequency.txt" "$band" "$vctrl" "$slope" "$f_nominal" \
  "$target_ghz" "$vdd" > "$dir/vctrl.txt" <<'PY' || die "a mismatch run cannot be brought to $target_ghz GHz in any band"
import csv
import sys

search_path, tune_path, band, vctrl, slope, f_nominal, target, vdd = sys.argv[1:9]
band, vctrl, slope, f_nominal, target, vdd = int(band), float(vctrl), float(slope), float(f_nominal), float(target), float(vdd)
v_low, v_high = 0.2, vdd - 0.2
search = {int(row["band"]): float(row["f_ghz"]) for row in csv.DictReader(open(search_path))}
if band in search and band + 1 in search:
    step = search[band + 1] / search[band]
elif band in search and band - 1 in search:
    step = search[band] / search[band - 1]
else:
    sys.exit(f"phases.sh: the search tried no band next to band {band}")

def model(code, v):
    return (f_nominal + slope * (v - vctrl)) * step ** (code - band)

for line in open(tune_path):
    run, f = int(line.split()[0]), float(line.split()[1])
    code, tuned = band, vctrl + (target - f) / slope
    scale = f / f_nominal
    tried = {band}
    while not v_low <= tuned <= v_high:
        code += 1 if tuned > v_high else -1
        if not 0 <= code <= 7 or code in tried:
            sys.exit(f"phases.sh: run {run} runs at {f} GHz and no band reaches {target} GHz")
        tried.add(code)
        rate = scale * (model(code, v_high) - model(code, v_low)) / (v_high - v_low)
        tuned = v_low + (target - scale * model(code, v_low)) / rate
    print(f"{run} {f:.5f} {code} {tuned:.5f}")
PY

# judged runs
signals="rise0 rise1 rise2 rise3 rise4 rise5 rise6 rise7 tx_rise fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall7 tx_fall"
for part in 1 2 3; do : > "$dir/mismatch_part$part.control"; done
while read -r run f code tuned; do
  {
    alters "$run"
    for bit in 0 1 2; do
      echo "alter vband$bit dc=$(awk -v on=$(( code >> bit & 1 )) -v vdd="$vdd" 'BEGIN { print on * vdd }')"
    done
    echo "alter vctrl dc=$tuned"
    echo "tran $step 2.1n 1.2n $step"
    for k in 0 1 2 3 4 5 6 7; do
      echo "let rise$k = v(phase$k)"
      echo "let fall$k = -v(phase$k)"
    done
    echo "let tx_rise = v(tx_clk)"
    echo "let tx_fall = -v(tx_clk)"
    echo "wrdata $dir/run$run.txt $signals"
  } >> "$dir/mismatch_part$((run % 3 + 1)).control"
done < "$dir/vctrl.txt"
in_parts mismatch

# edges at the receiver inputs
for run in $(seq 0 "$runs"); do
  for signal in $signals; do
    level=$half
    [[ $signal == *fall* ]] && level=-$half
    "$measure" edges "$dir/run$run.txt" "$signal" --level "$level" --from 1.2e-9 --to 2.1e-9 \
      > "$dir/run${run}_$signal.edges" || die "no $signal edges in run $run (see $dir/run$run.txt)"
  done
done

# reach over the seeds, started above
wait "$reach_pid" || die "no band search and reach over the seeds (see $dir/reach)"
trap - EXIT
cat "$dir/reach.out"

# figures
cpu_now
prefixes=()
for run in $(seq 0 "$runs"); do prefixes+=("$dir/run$run"); done
"$measure" phases "${prefixes[@]}" --table "$dir/runs.csv" > "$dir/phases.out" \
  || die "the phases and tx_clk could not be judged from $dir/run*_*.edges"
cat "$dir/phases.out"

# tuning of the runs: run, untuned GHz, band, vctrl
awk -v band="$band" -v slope="$slope" '
  NF != 4 { bad = 1; exit }
  NR == 1 { first = $4; low = high = $4; f_low = f_high = $2 }
  {
    if ($4 < low) low = $4
    if ($4 > high) high = $4
    if ($2 < f_low) f_low = $2
    if ($2 > f_high) f_high = $2
    other += $3 != band
  }
  END {
    if (bad || NR == 0) exit 1
    printf "band = %.4g\nvctrl_v = %.4g\nvctrl_min_v = %.4g\nvctrl_max_v = %.4g\n", band, first, low, high
    printf "runs_in_other_bands = %d\nkvco_ghz_per_v = %.4g\n", other, slope
    printf "f_untuned_min_ghz = %.4g\nf_untuned_max_ghz = %.4g\n", f_low, f_high
  }' "$dir/vctrl.txt" || die "unreadable tuning list $dir/vctrl.txt"
printf 'cpu_s = %.4g\n' "$cpu"
