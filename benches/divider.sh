#!/usr/bin/env bash
# Divider count from the ring's lowest frequency to 10% above its highest, ratio codes 0, 1 and 2
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
points=${DIVIDER_POINTS:-5}
periods=${DIVIDER_PERIODS:-2}
steps=${DIVIDER_STEPS:-3p 1.5p 1p}
settle_s=0.6e-9
measure=$ROOT/build/bin/tisane-measure
template=$ROOT/benches/divider_tb.sp

[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
(( points >= 5 )) || die "DIVIDER_POINTS must be at least 5"
(( periods >= 2 )) || die "DIVIDER_PERIODS must be at least 2"
for cell in phase_buffer div2_tspc counter678 ref_input pfd_flop; do
  grep -qiE "^\\.subckt +$cell " "$netlist" || die "$netlist has no subcircuit $cell"
done
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir"/wave_*.txt "$dir"/divider_*.sp "$dir"/divider_*.log "$dir/counts.csv"
retried=0

# ring range at this corner
# The ring bench measures again in its own folder, bands 0 and 7 at the window's two ends.
# It prints its figures only after every run has finished, so a failure of its own checks
# after that (the mode check) still leaves a measured range, which is used with a note.
ring_status=0
RING_BANDS="0 7" RING_POINTS=2 RING_PUSHING=0 SIGNOFF_DIR=$dir/ring bash "$ROOT/benches/ring.sh" > "$dir/ring.out" || ring_status=$?
f_low=$(value f_low_ghz < "$dir/ring.out") || die "ring bench gave no f_low_ghz (see $dir/ring.out and $dir/ring)"
f_high=$(value f_high_ghz < "$dir/ring.out") || die "ring bench gave no f_high_ghz (see $dir/ring.out and $dir/ring)"
if (( ring_status != 0 )); then
  echo "divider.sh: ring bench exited with status $ring_status after measuring the range; the range is used" >&2
fi
times > "$dir/ring.times"

# drive swing
# The drive takes the smaller differential peak of the ring at the two ends of its range.
swing=$(python3 - "$dir/ring/band0_point0.txt" "$dir/ring/band7_point1.txt" <<'PY'
import sys

peaks = []
for path in sys.argv[1:]:
    with open(path) as wave:
        names = wave.readline().split()
        column = names.index("ring_diff")
        values = [float(line.split()[column]) for line in wave if float(line.split()[0]) >= 0.8e-9]
    if len(values) < 100:
        sys.exit(f"divider.sh: too few samples in {path}")
    peaks.append((max(values) - min(values)) / 2)
print(f"{min(peaks):.4f}")
PY
) || die "no ring swing from $dir/ring"

# frequencies and runs
# Each run is one frequency and ratio code. The lead (counter clocks before the first output
# edge) puts that edge at least one input cycle past the settling time, and the run then
# holds the wanted number of output periods. Every ratio runs at the top frequency, where the
# counter's timing is tightest; below it only divide-by-12 runs, because what fails at low
# frequency is the dynamic nodes' hold, which the ratio does not change.
plan=$dir/plan.txt
awk -v low="$f_low" -v high="$f_high" -v n="$points" -v k="$periods" -v settle="$settle_s" 'BEGIN {
  for (i = 0; i < n; i++) {
    f = (low + (1.1 * high - low) * i / (n - 1)) * 1e9
    t = 1 / f
    for (code = 0; code < (i == n - 1 ? 3 : 1); code++) {
      ratio = 2 * (6 + code)
      for (lead = 1; lead < 4 && (2 * lead - 0.25) * t < settle + t; lead++) {}
      stop = (2 * lead - 0.25 + k * ratio + 0.5) * t + 0.2e-9
      printf "%d %.6e %d %d %d %.4e\n", i, f, code, ratio, lead, stop
    }
  }
}' > "$plan"

# simulate
# A run that stops on a too-small time step is run again with the next finer step, and a run
# that stops at the finest step fails the bench. Any other ngspice error fails it at once.
session=0
pending=$(cat "$plan")
for step in $steps; do
  [ -n "$pending" ] || break
  session=$((session + 1))
  runs=""
  while read -r i f code ratio lead stop; do
    wave=$dir/wave_f${i}_code$code.txt
    runs+="alterparam freq=$f"$'\n'"alterparam code=$code"$'\n'"alterparam lead=$lead"$'\n'"reset"$'\n'
    runs+="tran $step $stop 0 $step uic"$'\n'"let drive = v(inp) - v(inn)"$'\n'
    runs+="wrdata $wave drive v(div_clk)"$'\n'
  done <<< "$pending"
  deck=divider_$session.sp
  log=divider_$session.log
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|^\\.param swing=.*|.param swing=$swing|" "$template" \
    | awk -v runs="$runs" '$0 == "@RUNS@" { printf "%s", runs; next } { print }' > "$dir/$deck"
  (cd "$dir" && ngspice -b "$deck" > "$log" 2>&1) || die "ngspice failed on $deck (see $dir/$log)"
  if grep -v -E -i "timestep too small|simulation\(s\) aborted" "$dir/$log" \
      | grep -E -i "interrupted due to error|^error|singular matrix|no such command|measure .* failed|dc solution failed|op failed|operating point could not" > /dev/null; then
    die "ngspice reported an error on $deck (see $dir/$log)"
  fi
  unfinished=""
  while read -r i f code ratio lead stop; do
    wave=$dir/wave_f${i}_code$code.txt
    [ -s "$wave" ] || die "no waveform $wave from $deck (see $dir/$log)"
    if ! tail -1 "$wave" | awk -v stop="$stop" '{ exit !($1 + 0 >= stop * 0.999999) }'; then
      unfinished+="$i $f $code $ratio $lead $stop"$'\n'
      retried=$((retried + 1))
    fi
  done <<< "$pending"
  pending=${unfinished%$'\n'}
done
if [ -n "$pending" ]; then
  die "runs stopped on a too-small time step at every step in '$steps' (see $dir/divider_*.log)"
fi

# input cycles per output cycle
vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$header" | head -1)
[ -n "$vdd" ] || die "no vdd in $header"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
echo "f_hz,code,ratio,periods,counts" > "$dir/counts.csv"
while read -r i f code ratio lead stop; do
  wave=$dir/wave_f${i}_code$code.txt
  input=$("$measure" frequency "$wave" drive --level 0) || die "no drive cycles in $wave"
  f_in=$(value frequency_ghz <<< "$input") || die "no drive frequency from $wave"
  # Every run must reach its planned frequency, which shows that alterparam took hold.
  awk -v a="$f_in" -v b="$f" 'BEGIN { exit !((a * 1e9 / b - 1) ^ 2 <= 0.005 ^ 2) }' \
    || die "run $i at ratio code $code is driven at $f_in GHz, more than 0.5 % from its planned $f Hz"
  reached=$f_in
  # An output that never rises is a miscount, not a failed check
  if output=$("$measure" edges "$wave" 'v(div_clk)' --level "$half" --from "$settle_s" 2> "$dir/edges.err"); then
    :
  elif grep -q "has no rising edge in the window" "$dir/edges.err"; then
    output=""
  else
    die "edge measurement failed on $wave: $(cat "$dir/edges.err")"
  fi
  counts=$(awk -v f="$f_in" '$1 == "edge" { if (n++) printf "%.3f ", ($3 - last) * f; last = $3 }' <<< "$output")
  echo "$f,$code,$ratio,$periods,$counts" >> "$dir/counts.csv"
done < "$plan"

# figures
"$measure" miscounts "$dir/counts.csv" --points "$points" > "$dir/miscounts.out" \
  || die "the counts could not be judged (see $dir/counts.csv)"
cat "$dir/miscounts.out"
figure f_reached_ghz "$reached"
figure retried_runs "$retried"
figure drive_swing_mv "$(awk -v s="$swing" 'BEGIN { printf "%.1f", s * 1000 }')"

# CPU of this bench and everything it started
# The times builtin must run in this shell: a subshell starts its counts from zero.
times > "$dir/total.times"
cpu_seconds() {
  tr 'ms' '  ' < "$1" | awk '{ for (k = 1; k < NF; k += 2) t += 60 * $k + $(k + 1) } END { printf "%.1f", t }'
}
figure ring_cpu_s "$(cpu_seconds "$dir/ring.times")"
figure cpu_s "$(cpu_seconds "$dir/total.times")"
