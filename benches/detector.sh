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
for cell in ref_input pfd; do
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
# The detector starts afresh every cycle, so the offset moves every cycle: one settling cycle at
# the first offset, then every offset twice.
cycle_offsets="-100 $offsets $offsets"
cycles=$(wc -w <<< "$cycle_offsets")
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
low=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.2 * v }')
high=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.8 * v }')
stop=$(awk -v f="$first" -v p="$period" -v n="$cycles" 'BEGIN { printf "%.6e", f + n * p + 0.2e-9 }')

# deck NAME DIV_SOURCE RUNS_FILE writes NAME.sp
deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@KIT@|$dir/kit.sp|" \
      -e "s|@FIRST@|$first|" "$ROOT/benches/detector_tb.sp" \
    | awk -v source="$2" -v runs="$3" '
        $0 == "@DIV_SOURCE@" { print source; next }
        $0 == "@RUNS@" { while ((getline line < runs) > 0) print line; next }
        { print }' > "$dir/$1.sp"
  if grep -q '@[A-Z_]*@' "$dir/$1.sp"; then
    die "$1.sp has an unfilled field"
  fi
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
source_edge=$("$measure" edges "$dir/detector_buffer.txt" div_source_level --level "$half" | awk '$1 == "edge" && !seen++ { print $3 }')
pin_edge=$("$measure" edges "$dir/detector_buffer.txt" div_pin --level "$half" | awk '$1 == "edge" && !seen++ { print $3 }')
[ -n "$source_edge" ] && [ -n "$pin_edge" ] || die "no divider edges in detector_buffer.txt"
buffer_delay=$(awk -v a="$source_edge" -v b="$pin_edge" 'BEGIN { printf "%.6e", (b - a) * 1e-9 }')

# divider source: 30 ps edges, each cycle at its own offset from the reference
divider_source=$(awk -v f="$first" -v p="$period" -v d="$buffer_delay" -v list="$cycle_offsets" 'BEGIN {
  count = split(list, offset, " ")
  printf "Vdiv div_source 0 pwl(0 0"
  for (k = 1; k <= count; k++) {
    rise = f + (k - 1) * p + offset[k] * 1e-12 - d
    printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", rise - 15e-12, rise + 15e-12, rise + p / 2 - 15e-12, rise + p / 2 + 15e-12
  }
  printf ")"
}')

# one run a transition
# Steps over 2 ps stop the detector's flops with "timestep too small" at a clock edge, as in the
# loop decks, so the whole run keeps them.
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
points=0
for transition in $transitions; do
  wave=$dir/detector_t$transition.txt
  [ -s "$wave" ] || die "no waveform for the $transition ps transition"
  edge_to=$(awk -v f="$first" -v p="$period" 'BEGIN { printf "%.6e", f + p / 4 }')
  t20=$("$measure" edges "$wave" ref_pin --level "$low" --to "$edge_to" | awk '$1 == "edge" && !seen++ { print $3 }')
  t80=$("$measure" edges "$wave" ref_pin --level "$high" --to "$edge_to" | awk '$1 == "edge" && !seen++ { print $3 }')
  [ -n "$t20" ] && [ -n "$t80" ] || die "no first reference edge in $wave"
  figure "transition_t${transition}_ps" "$(awk -v a="$t20" -v b="$t80" 'BEGIN { printf "%.1f", (b - a) * 1e3 }')"

  power=$("$measure" power "$wave" input_current --vdd "$vdd" \
    --from "$(awk -v f="$first" -v p="$period" 'BEGIN { printf "%.6e", f - p / 2 }')" \
    --to "$(awk -v f="$first" -v p="$period" -v n="$cycles" 'BEGIN { printf "%.6e", f + (n - 0.5) * p }')" \
    | value power_mw) || die "no input-stage power in $wave"
  power_uw=$(awk -v p="$power" 'BEGIN { printf "%.2f", p * 1e3 }')
  figure "input_power_t${transition}_uw" "$power_uw"
  power_worst=$(awk -v a="$power_worst" -v b="$power_uw" 'BEGIN { print (b > a) ? b : a }')

  # every cycle after the settling one
  out=$dir/widths_t$transition.out
  "$measure" widths "$wave" ref_pin div_pin up_out dn_out --level "$half" \
    --from "$(awk -v f="$first" -v p="$period" 'BEGIN { printf "%.6e", f + 0.5 * p }')" \
    --to "$(awk -v f="$first" -v p="$period" -v n="$cycles" 'BEGIN { printf "%.6e", f + (n - 0.5) * p }')" --list \
    > "$out" 2> "$dir/widths.err" || die "width measurement failed at $transition ps: $(cat "$dir/widths.err")"
  [ "$(value cycles < "$out")" = $((cycles - 1)) ] || die "expected $((cycles - 1)) measured cycles at $transition ps (see $out)"
  transition_worst=$(value width_error_max_ps < "$out") || die "no worst error at $transition ps (see $out)"
  worst=$(awk -v a="$worst" -v b="$transition_worst" 'BEGIN { b = (b < 0) ? -b : b; print (b > a) ? b : a }')
  while read -r name offset error; do
    figure "offset_t${transition}_${name}_ps" "$offset"
    figure "error_t${transition}_${name}_ps" "$error"
    points=$((points + 1))
  done < <(awk -v list="$cycle_offsets" '
    BEGIN { split(list, offset, " ") }
    $1 == "cycle" {
      nominal = offset[$2 + 1]
      sum[nominal] += $4; count[nominal]++
      if (!(nominal in worst) || ($6 < 0 ? -$6 : $6) > (worst[nominal] < 0 ? -worst[nominal] : worst[nominal])) worst[nominal] = $6
      if (!(nominal in order)) { order[nominal] = ++groups; name[groups] = nominal }
    }
    END {
      for (g = 1; g <= groups; g++) {
        o = name[g]
        printf "%s%d %.2f %.3f\n", (o < 0) ? "early" : "late", (o < 0) ? -o : o, sum[o] / count[o], worst[o]
      }
    }' "$out")
done

[ "$points" -eq $(( $(wc -w <<< "$transitions") * $(wc -w <<< "$offsets") )) ] \
  || die "only $points of the sweep's points have a figure"
cpu_now
figure input_power_uw "$power_worst"
figure cpu_s "$cpu"
figure width_error_max_ps "$worst"
