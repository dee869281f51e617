#!/usr/bin/env bash
# Ring phase noise at 4.8 GHz, an estimate from the ISF and .noise at the header's corner
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
measure=$ROOT/build/bin/tisane-measure
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)
[[ -x $measure ]] || die "$measure is missing (make tools)"

target_ghz=4.8
kicks=20
kick_current=20e-6
kick_duration=3e-12
kick_first=0.5e-9
points=16
step=3p

vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$header" | head -1)
[[ -n $vdd ]] || die "no vdd in $header"

# Every @KEY@ of the template takes its value, and none may stay.
fill() {
  local template=$1 text pair
  text=$(<"$template")
  shift
  for pair in "$@"; do
    text=${text//"@${pair%%=*}@"/"${pair#*=}"}
  done
  if grep -q '@[A-Z_]\+@' <<< "$text"; then
    die "unfilled field in a deck from $template: $(grep -o '@[A-Z_]\+@' <<< "$text" | head -1)"
  fi
  printf '%s\n' "$text"
}

# The shared check refuses any singular matrix, but the phase buffers' coupled gates give one
# during gmin stepping that the stepping then clears. A real failure still aborts the run.
simulate() {
  local name=$1
  (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || die "ngspice failed on $name.sp (see $dir/$name.log)"
  if grep -E -q -i "simulation\(s\) aborted|timestep too small|interrupted due to error|^error|no such command|no such vector|measure .* failed" \
      "$dir/$name.log"; then
    die "ngspice reported an error on $name.sp (see $dir/$name.log)"
  fi
}

# parents are not in the cell list, so the decks include them unless the netlist has them
extra=""
for parent in ring vco phase_buffer; do
  if ! grep -qiE "^\\.subckt +$parent " "$netlist"; then
    extra+=".include $ROOT/spice/$parent.sp"$'\n'
  fi
done

# ring node load: phase buffers and their receivers
load=$dir/ring_load.sp
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kitcells.sp"
bash "$ROOT/benches/lib/ring_load.sh" "$dir/kitcells.sp" "$load"

# ring path inside the oscillator
# Instance and line names inside vco and ring are read from their netlists, because only the
# ports are fixed. The kicks and bias points need stage 0 on ph0 and ph4, fed by ph7, ph3, ph6, ph2.
definition() {
  if grep -qiE "^\.subckt +$1 " "$netlist"; then echo "$netlist"; else echo "$ROOT/spice/$1.sp"; fi
}
instances() {
  local model=$1 parent=$2
  awk '/^\+/ { line = line " " substr($0, 2); next } { if (line != "") print line; line = $0 }
    END { if (line != "") print line }' "$(definition "$parent")" \
  | awk -v model="$model" -v parent="$parent" '{ $0 = tolower($0) }
    $1 == ".subckt" { inside = ($2 == parent); next }
    $1 ~ /^\.ends/ { inside = 0; next }
    inside && $1 ~ /^x/ && $NF == model'
}
read -r ring_name _ _ vtune_net _ _ _ vtail_net ring_phases < <(instances ring vco | head -1) \
  || die "no ring instance in vco"
[[ ${ring_phases% ring} == "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7" ]] || die "vco's ring does not take ph0 to ph7 in order"
mapfile -t stages < <(instances ring_cell ring | awk '{ print $1 }')
(( ${#stages[@]} == 4 )) || die "found ${#stages[@]} ring_cell stages in ring, expected 4"
stage_inputs=$(instances ring_cell ring | awk -v name="${stages[0]}" '$1 == name { print $4, $5, $6, $7, $8, $9 }')
[[ $stage_inputs == "ph7 ph3 ph6 ph2 ph0 ph4" ]] || die "stage ${stages[0]} is wired to $stage_inputs"
ring_path=xvco.$ring_name
tails=()
for stage in "${stages[@]}"; do
  tails+=("$ring_path.$stage.tail")
done

oscillator_deck() {
  local name=$1 band=$2 vctrl=$3 spacing=$4 runs=$5
  fill "$ROOT/benches/noise_isf_tb.sp" "HEADER=$header" "NETLIST=$netlist" "EXTRA=$extra" "LOAD=$load" \
    "BAND=$band" "VCTRL=$vctrl" "KICK_FIRST=$kick_first" "KICK_SPACING=$spacing" "TAIL0=${tails[0]}" \
    "TAIL1=${tails[1]}" "TAIL2=${tails[2]}" "TAIL3=${tails[3]}" "RUNS=$runs" > "$dir/$name.sp"
}

calc() {
  awk "BEGIN { printf \"%.6g\", $1 }"
}

# The kick's 1 ps rise, top and fall carry its current for 2 ps.
kick_charge=$(calc "$kick_current * 2e-12")

# operating point
# Band and vctrl come from the shared step, and every oscillator deck starts its operating
# point from the shared step's solution there. From zero, the whole load's operating point
# (32 receivers, each at its trip point behind a buffer at its own) fails at some bias points.
bash "$ROOT/benches/lib/operating_point.sh" "$dir/operating_point" "$target_ghz" secant > "$dir/operating_point.out" \
  || die "no band and control voltage for $target_ghz GHz (see $dir/operating_point.out)"
band=$(value band < "$dir/operating_point.out")
vctrl=$(value vctrl_v < "$dir/operating_point.out")
figure search_v "$(value search_v < "$dir/operating_point.out")"
f1=$(value f_ghz < "$dir/operating_point.out")
ring_ma=$(value ring_ma < "$dir/operating_point.out")
extra+=".include $dir/operating_point/lock.nodeset"$'\n'

# vctrl in the noise decks' own state
# The shared step tunes in the hold, where the precharge and the preset vslow differ from the
# decks' released state by a few tenths of a percent at ss_hot. The kicks must fall a whole
# cycle's spread apart, so the deck's own frequency is measured and vctrl corrected to 0.1 %.
kvco=$(value kvco_ghz_per_v < "$dir/operating_point.out")
for attempt in 1 2 3; do
  oscillator_deck tune "$band" "$vctrl" 1e-9 "tran $step 2n 0 $step
let node = v(ph0) - v(ph4)
wrdata $dir/tune$attempt.txt node"
  simulate tune
  f1=$("$measure" frequency "$dir/tune$attempt.txt" node --level 0 --from 0.8e-9 | value frequency_ghz) \
    || die "no frequency in the tuning run (see $dir/tune$attempt.txt)"
  awk -v f="$f1" -v t="$target_ghz" 'BEGIN { exit !((f - t) ^ 2 <= (0.001 * t) ^ 2) }' && break
  vctrl=$(calc "$vctrl + ($target_ghz - $f1) / $kvco")
done
figure tune_runs "$attempt"

# kicked and plain runs, then a raised tail current
# The plain run's start, before the first kick, is the tail run's reference.
period=$(calc "1e-9 / $f1")
spacing=$(calc "(2 + 1 / $kicks) * $period")
stop=$(calc "$kick_first + $kicks * $spacing + 20e-12")
tail_step=$(calc "0.02 * $ring_ma * 1e-3 / 4")
taps="let node = v(ph0) - v(ph4)
let tap1 = v(ph1) - v(ph5)
let tap2 = v(ph2) - v(ph6)
let tap3 = v(ph3) - v(ph7)"
oscillator_deck isf "$band" "$vctrl" "$spacing" "alterparam kick_current=$kick_current
reset
tran $step $stop 0 $step
$taps
wrdata $dir/kicked.txt node tap1 tap2 tap3
alterparam kick_current=0
reset
tran $step $stop 0 $step
$taps
let stage_inp = v(ph7)
let stage_inn = v(ph3)
let stage_auxp = v(ph6)
let stage_auxn = v(ph2)
let stage_outp = v(ph0)
let stage_outn = v(ph4)
let vtail_line = v(xvco.$vtail_net)
let vtune_line = v(xvco.$vtune_net)
let tail_node = v(${tails[0]})
wrdata $dir/plain.txt node tap1 tap2 tap3 stage_inp stage_inn stage_auxp stage_auxn stage_outp stage_outn vtail_line vtune_line tail_node
alterparam tail_step=$tail_step
reset
tran $step 1.0n 0 $step
let node = v(ph0) - v(ph4)
wrdata $dir/tail_up.txt node"
simulate isf

"$measure" isf "$dir/kicked.txt" "$dir/plain.txt" node stage_outp tap1 tap2 tap3 --first "$kick_first" \
  --spacing "$spacing" --count "$kicks" --duration "$kick_duration" --charge "$kick_charge" --alternate \
  --table "$dir/isf.csv" > "$dir/isf.out" || die "ISF measurement failed"
f_osc=$(value frequency_ghz < "$dir/isf.out")
figure f_reached_ghz "$f_osc"
if ! awk -v f="$f_osc" -v t="$target_ghz" 'BEGIN { exit !((f - t) ^ 2 <= (0.005 * t) ^ 2) }'; then
  die "the plain run reaches $f_osc GHz at band $band and vctrl = $vctrl V, more than 0.5 % from $target_ghz GHz"
fi
f_up=$("$measure" frequency "$dir/tail_up.txt" node --level 0 --from 0.3e-9 | value frequency_ghz) \
  || die "no frequency from the raised tail run"
f_start=$("$measure" frequency "$dir/plain.txt" node --level 0 --from 0.3e-9 --to 1.0e-9 | value frequency_ghz) \
  || die "no frequency from the plain run's start"
if ! awk -v a="$f_up" -v b="$f_start" 'BEGIN { exit !(a > 1.002 * b) }'; then
  die "the raised tail current moved the ring from $f_start to $f_up GHz only"
fi
tail_gain=$(calc "($f_up - $f_start) * 1e9 / (4 * $tail_step)")

# bias points through the last whole cycle
"$measure" cycle "$dir/plain.txt" node stage_inp stage_inn stage_auxp stage_auxn stage_outp stage_outn \
  vtail_line vtune_line tail_node --level 0 --points "$points" --from "$(calc "$stop - 3 * $period")" --to "$stop" \
  > "$dir/cycle.out" || die "no whole cycle at the end of the plain run"
read -r vtail vtune tail_node < <(awk '$1 == "mean" { print $8, $9, $10 }' "$dir/cycle.out")
[[ -n ${tail_node:-} ]] || die "no mean line in $dir/cycle.out"

# stage devices, and which sit in the tail with no terminal on an output
devices=$(awk '
  /^\+/ { line = line " " substr($0, 2); next }
  { if (line != "") print line; line = $0 }
  END { if (line != "") print line }' "$netlist" | awk '
  tolower($1) == ".subckt" && tolower($2) == "ring_cell" { inside = 1; outp = tolower($9); outn = tolower($10); next }
  inside && tolower($1) ~ /^\.ends/ { inside = 0 }
  inside && $1 ~ /^[nN]/ {
    place = "tail"
    for (k = 2; k <= 4; k++) if (tolower($k) == outp || tolower($k) == outn) place = "stage"
    print tolower($1), place }')
[[ -n $devices ]] || die "no ring_cell devices in $netlist"

# one stage at each bias point
columns=""
names=""
while read -r device place; do
  prefix=flicker
  [[ $place == tail ]] && prefix=tail_flicker
  columns+="let ${prefix}_$device = onoise_n.xcell.${device}_1overf"$'\n'
  names+=" ${prefix}_$device"
done <<< "$devices"
runs=""
files=()
while read -r word index phase inp inn auxp auxn outp outn rest; do
  [[ $word == point ]] || continue
  file=$dir/point$(printf '%02d' "$index").txt
  files+=("$file")
  runs+="alterparam vinp_dc=$inp
alterparam vinn_dc=$inn
alterparam vauxp_dc=$auxp
alterparam vauxn_dc=$auxn
alterparam voutp_dc=$outp
alterparam voutn_dc=$outn
reset
noise v(sense_p,sense_n) Vinp dec 10 1e4 1e9 1
setplot previous
let total = onoise_spectrum
${columns}wrdata $file total$names
"
done < "$dir/cycle.out"
(( ${#files[@]} == points )) || die "found ${#files[@]} bias points in $dir/cycle.out, expected $points"
fill "$ROOT/benches/noise_sources_tb.sp" "HEADER=$header" "NETLIST=$netlist" "BAND=$band" "VTUNE=$vtune" \
  "VTAIL=$vtail" "POINTS=$runs" > "$dir/sources.sp"
simulate sources

# tails and bias lines
columns=""
names=""
for k in 0 1 2 3; do
  while read -r device place; do
    vector=onoise_n.$ring_path.${stages[k]}.$device
    columns+="let device_s${k}_$device = $vector"$'\n'
    names+=" device_s${k}_$device"
    if [[ $place == tail ]]; then
      columns+="let flicker_s${k}_$device = ${vector}_1overf"$'\n'
      names+=" flicker_s${k}_$device"
    fi
  done <<< "$devices"
done
fill "$ROOT/benches/noise_tail_tb.sp" "HEADER=$header" "NETLIST=$netlist" "EXTRA=$extra" "BAND=$band" \
  "VCTRL=$vctrl" "TAIL_NODE=$tail_node" "TAIL0=${tails[0]}" "TAIL1=${tails[1]}" "TAIL2=${tails[2]}" \
  "TAIL3=${tails[3]}" "LINES=v(xvco.$vtail_net) v(xvco.$vtune_net)" "COLUMNS=${columns%$'\n'}" \
  "OUTPUT=$dir/tail.txt" "NAMES=${names# }" > "$dir/tail.sp"
simulate tail

# the tail deck's bias must be the oscillator's
read -r vtail_op vtune_op < <(awk -v tail="v(xvco.$vtail_net)" -v tune="v(xvco.$vtune_net)" '
  $1 == tail { a = $3 } $1 == tune { b = $3 } END { print a, b }' "$dir/tail.log")
if ! awk -v a="$vtail_op" -v b="$vtail" -v c="$vtune_op" -v d="$vtune" \
    'BEGIN { exit !(a != "" && c != "" && (a - b) ^ 2 < 0.01 ^ 2 && (c - d) ^ 2 < 0.01 ^ 2) }'; then
  die "tail deck biased at vtail = $vtail_op V and vtune = $vtune_op V, the oscillator at $vtail V and $vtune V"
fi

# combination
qmax_fc=$(value qmax_fc < "$dir/isf.out")
"$measure" phase-noise "$dir/isf.csv" "$dir/tail.txt" "${files[@]}" --qmax "$(calc "$qmax_fc * 1e-15")" \
  --tail-gain "$tail_gain" --table "$dir/phase_noise_estimate.csv" > "$dir/phase_noise.out" \
  || die "phase-noise combination failed"
echo "noise.sh: phase noise is an estimate from the ISF and .noise; table in $dir/phase_noise_estimate.csv" >&2

report() {
  local name=$1 source=$2 number
  number=$(value "$name" < "$source") || die "no $name in $source"
  figure "$name" "$number"
}
for name in pn_100k_dbc pn_1m_dbc pn_10m_dbc pn_1m_thermal_dbc pn_1m_flicker_dbc pn_1m_tail_dbc pn_1m_bias_dbc; do
  report "$name" "$dir/phase_noise.out"
done
for name in gamma_rms gamma_dc qmax_fc kick_share_pct; do
  report "$name" "$dir/isf.out"
done
figure f_osc_ghz "$f_osc"
figure band "$band"
figure vctrl_v "$vctrl"
figure tail_gain_mhz_per_ua "$(calc "$tail_gain * 1e-12")"

# times must run in this shell, because in a pipe it would time only its own subshell
times > "$dir/times.txt"
cpu=$(awk '{ for (k = 1; k <= 2; k++) { split($k, part, "m"); sum += part[1] * 60 + part[2] } }
  END { if (NR != 2) exit 1; printf "%.1f", sum }' "$dir/times.txt") || die "cannot read $dir/times.txt"
figure cpu_s "$cpu"
