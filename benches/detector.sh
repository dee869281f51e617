#!/usr/bin/env bash
# Detector bench: up minus dn width against the phase offset, reference transition from 30 to 300 ps
set -euo pipefail

ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
for cell in ref_input pfd lock_sampler charge_pump unity_gain_amp bias; do
  grep -qiE "^\.subckt +$cell " "$netlist" || die "$netlist has no subcircuit $cell"
done

prepare_folder "$dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir"/detector*.sp "$dir"/detector*.log "$dir"/detector*.txt
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kit.sp"

period=3.3333333e-9
first=1e-9
transitions="30 60 100 200 300"
offsets="-100 -20 20 100"
# Each offset holds for one settling cycle and three measured cycles.
group_cycles=4
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
low=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.2 * v }')
high=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.8 * v }')
groups=$(wc -w <<< "$offsets")
stop=$(awk -v f="$first" -v p="$period" -v n=$((groups * group_cycles)) 'BEGIN { printf "%.6e", f + n * p + 0.2e-9 }')

# deck NAME DIV_SOURCE RUNS_FILE writes NAME.sp
deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@KIT@|$dir/kit.sp|" \
      -e "s|@MID@|$half|" -e "s|@FIRST@|$first|" "$ROOT/benches/detector_tb.sp" \
    | awk -v source="$2" -v runs="$3" '
        $0 == "@DIV_SOURCE@" { print source; next }
        $0 == "@RUNS@" { while ((getline line < runs) > 0) print line; next }
        { print }' > "$dir/$1.sp"
  if grep -q '@[A-Z_]*@' "$dir/$1.sp"; then
    die "$1.sp has an unfilled field"
  fi
}

cpu_total() {
  times > "$dir/times.txt"
  awk 'NR == 2 { for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); total += part[1] * 60 + part[2] } printf "%.1f", total }' \
    "$dir/times.txt"
}

# kit buffer's delay into the divider's input stage
# One divider edge at 0.5 ns, so the offsets below can be placed between the two pins' 50 % points.
cat > "$dir/buffer.control" <<END
tran 2p 1.2n 0 2p
let div_source_level = v(div_source)
let div_pin = v(div_clk)
wrdata $dir/detector_buffer.txt div_source_level div_pin
END
deck detector_buffer "Vdiv div_source 0 pwl(0 0 0.485n 0 0.515n 'vdd')" "$dir/buffer.control"
run_ngspice "$dir/detector_buffer.sp" "$dir/detector_buffer.log"
source_edge=$("$measure" edges "$dir/detector_buffer.txt" div_source_level --level "$half" | awk '$1 == "edge" { print $3; exit }')
pin_edge=$("$measure" edges "$dir/detector_buffer.txt" div_pin --level "$half" | awk '$1 == "edge" { print $3; exit }')
[ -n "$source_edge" ] && [ -n "$pin_edge" ] || die "no divider edges in detector_buffer.txt"
buffer_delay=$(awk -v a="$source_edge" -v b="$pin_edge" 'BEGIN { printf "%.6e", (b - a) * 1e-9 }')

# divider source: 30 ps edges, each group of cycles at its own offset from the reference
divider_source=$(awk -v f="$first" -v p="$period" -v n="$group_cycles" -v d="$buffer_delay" -v list="$offsets" 'BEGIN {
  count = split(list, offset, " ")
  printf "Vdiv div_source 0 pwl(0 0"
  for (g = 1; g <= count; g++)
    for (k = 0; k < n; k++) {
      rise = f + ((g - 1) * n + k) * p + offset[g] * 1e-12 - d
      printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", rise - 15e-12, rise + 15e-12, rise + p / 2 - 15e-12, rise + p / 2 + 15e-12
    }
  printf ")"
}')

# one run a transition
{
  for transition in $transitions; do
    echo "alterparam transition=${transition}p"
    echo "reset"
    echo "tran 2p $stop 0 2p"
    echo "let ref_pin = v(ref_clk)"
    echo "let div_pin = v(div_clk)"
    echo "let up_out = v(up)"
    echo "let dn_out = v(dn)"
    echo "let input_current = i(vinput)"
    echo "wrdata $dir/detector_t$transition.txt ref_pin div_pin up_out dn_out input_current"
  done
  echo "rusage"
} > "$dir/sweep.control"
deck detector "$divider_source" "$dir/sweep.control"
run_ngspice "$dir/detector.sp" "$dir/detector.log"

# per transition and offset
worst=0
power_worst=0
for transition in $transitions; do
  wave=$dir/detector_t$transition.txt
  [ -s "$wave" ] || die "no waveform for the $transition ps transition"
  window_to=$(awk -v f="$first" -v p="$period" 'BEGIN { printf "%.6e", f + p / 4 }')
  t20=$("$measure" edges "$wave" ref_pin --level "$low" --to "$window_to" | awk '$1 == "edge" { print $3; exit }')
  t80=$("$measure" edges "$wave" ref_pin --level "$high" --to "$window_to" | awk '$1 == "edge" { print $3; exit }')
  [ -n "$t20" ] && [ -n "$t80" ] || die "no first reference edge in $wave"
  figure "transition_t${transition}_ps" "$(awk -v a="$t20" -v b="$t80" 'BEGIN { printf "%.1f", (b - a) * 1e3 }')"

  power_to=$(awk -v f="$first" -v p="$period" -v n=$((groups * group_cycles)) 'BEGIN { printf "%.6e", f + (n - 0.5) * p }')
  power=$("$measure" power "$wave" input_current --vdd "$vdd" --from "$(awk -v f="$first" -v p="$period" 'BEGIN { printf "%.6e", f - p / 2 }')" \
    --to "$power_to" | value power_mw) || die "no input-stage power in $wave"
  power_uw=$(awk -v p="$power" 'BEGIN { printf "%.2f", p * 1e3 }')
  figure "input_power_t${transition}_uw" "$power_uw"
  power_worst=$(awk -v a="$power_worst" -v b="$power_uw" 'BEGIN { print (b > a) ? b : a }')

  group=0
  for offset in $offsets; do
    from=$(awk -v f="$first" -v p="$period" -v g=$group -v n=$group_cycles 'BEGIN { printf "%.6e", f + (g * n + 0.5) * p }')
    to=$(awk -v f="$first" -v p="$period" -v g=$group -v n=$group_cycles 'BEGIN { printf "%.6e", f + (g * n + 3.5) * p }')
    "$measure" widths "$wave" ref_pin div_pin up_out dn_out --level "$half" --from "$from" --to "$to" --list \
      > "$dir/widths_t${transition}_${offset}.out" 2> "$dir/widths.err" \
      || die "width measurement failed at $transition ps and $offset ps: $(cat "$dir/widths.err")"
    out=$dir/widths_t${transition}_${offset}.out
    [ "$(value cycles < "$out")" = 3 ] || die "expected 3 measured cycles at $transition ps and $offset ps (see $out)"
    error=$(value width_error_max_ps < "$out")
    name=$(awk -v o="$offset" 'BEGIN { printf "%s%d", (o < 0) ? "early" : "late", (o < 0) ? -o : o }')
    figure "offset_t${transition}_${name}_ps" "$(value offset_mean_ps < "$out")"
    figure "error_t${transition}_${name}_ps" "$error"
    worst=$(awk -v a="$worst" -v b="$error" 'BEGIN { b = (b < 0) ? -b : b; print (b > a) ? b : a }')
    group=$((group + 1))
  done
done

figure input_power_uw "$power_worst"
figure cpu_s "$(cpu_total)"
figure width_error_max_ps "$worst"
