#!/usr/bin/env bash
# Band and vctrl for a target frequency, as the band search and the loop would find them:
# operating_point.sh FOLDER TARGET_GHZ [curve|secant]
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$ROOT/benches/lib/common.sh"

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${1:?usage: operating_point.sh FOLDER TARGET_GHZ [curve|secant]}
target_ghz=${2:?usage: operating_point.sh FOLDER TARGET_GHZ [curve|secant]}
# curve: the band's seven points and the cubic through them, for the loop's fitted oscillator.
# secant: secant steps from the search's own point in that band, for benches that need only vctrl.
method=${3:-curve}
[[ $method == curve || $method == secant ]] || die "method must be curve or secant, not $method"
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)

# Short runs. From 0.4 ns to 1.3 ns a run reads within about 120 ppm of a run to 1.55 ns at
# tt, and bands 0 and 1 run longer so that three periods fit at ss_hot. The search's trials
# take a coarser step and read within about 0.1 %, well inside the count's 1/64.
step=3p
stop=1.3e-9
stop_low=2.0e-9
from=0.4e-9
search_step=4p
search_stop=1.2e-9
search_from=0.3e-9
points=7

vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$header" | head -1)
[ -n "$vdd" ] || die "no vdd in $header"
bash "$ROOT/benches/lib/search_voltage.sh" "$dir/search_voltage" > "$dir/search_voltage.out" \
  || die "no search voltage from the built block (see $dir/search_voltage)"
search_v=$(value search_v < "$dir/search_voltage.out") || die "no search_v in $dir/search_voltage.out"
window=$(awk -v vdd="$vdd" -v n="$points" 'BEGIN {
  for (i = 0; i < n; i++) printf "%.4f ", 0.2 + (vdd - 0.4) * i / (n - 1) }')

# the oscillator with the ring bench's lumped loads
extra=""
for parent in ring vco phase_buffer; do
  if ! grep -qiE "^\.subckt +$parent " "$netlist"; then
    extra+=".include $ROOT/spice/$parent.sp"$'\n'
  fi
done
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kitcells.sp"
bash "$ROOT/benches/lib/ring_load.sh" "$dir/kitcells.sp" "$dir/ring_load.sp" lumped

# deck NAME BAND RUNS
deck() {
  local band=$2 kick="" pattern entry k stage=$(($2 % 4))
  # same start kicks as the ring bench, so a band that holds a wrong mode shows it there too
  if (( band < 4 )); then pattern="0:+"; else pattern="0:+ 1:- 3:+"; fi
  for entry in $pattern; do
    k=$(( (stage + ${entry%%:*}) % 4 ))
    if [[ ${entry##*:} == + ]]; then
      kick+="Ikick$k ph$((k + 4)) ph$k PULSE(0 0.4m 10p 5p 5p 20p 1)"$'\n'
    else
      kick+="Ikick$k ph$k ph$((k + 4)) PULSE(0 0.4m 10p 5p 5p 20p 1)"$'\n'
    fi
  done
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@LOAD@|$dir/ring_load.sp|" \
      -e "s|@BAND@|$band|g" -e "s|@RING_STEP@||" -e "s|@HOLD_STEP@||" "$ROOT/benches/ring_tb.sp" \
    | awk -v extra="$extra" -v runs="$3" -v kick="$kick" '
        $0 == "@EXTRA@" { printf "%s", extra; next }
        $0 == "@KICK@" { printf "%s", kick; next }
        $0 == "@RUNS@" { printf "%s", runs; next }
        { print }' > "$dir/$1.sp"
  run_ngspice "$dir/$1.sp" "$dir/$1.log"
}

# nodeset < listing of print all
nodeset() {
  awk '$2 == "=" && $1 ~ /^[a-z0-9_.]+$/ { printf ".nodeset v(%s)=%s\n", $1, $3; n++ } END { exit !n }'
}

# One operating point serves every run: it takes dynamic gmin stepping from zero.
deck op 4 "op"$'\n'"print all > $dir/op.txt"$'\n'
nodeset < "$dir/op.txt" > "$dir/start.nodeset" || die "no operating point in $dir/op.txt"
extra+=".include $dir/start.nodeset"$'\n'

# frequencies NAME BAND STEP STOP FROM VCTRL... prints GHz, one line a control voltage
frequencies() {
  local name=$1 band=$2 time_step=$3 end=$4 start=$5 runs="" i=0 vctrl
  shift 5
  for vctrl in "$@"; do
    runs+="alter vctrl dc=$vctrl"$'\n'"tran $time_step $end"$'\n'
    runs+="let ring_diff = v(ph0) - v(ph4)"$'\n'"let ring_current = i(vring)"$'\n'
    runs+="wrdata $dir/${name}_$i.txt ring_diff ring_current"$'\n'
    i=$((i + 1))
  done
  deck "$name" "$band" "$runs"
  i=0
  for vctrl in "$@"; do
    "$measure" frequency "$dir/${name}_$i.txt" ring_diff --level 0 --from "$start" --to "$end" | value frequency_ghz \
      || die "band $band does not oscillate at vctrl = $vctrl V (see $dir/${name}_$i.txt)"
    i=$((i + 1))
  done
}

# band search
# Three steps at the search voltage, as the logic runs it: each keeps its trial band when
# that band still counts below target.
band=0
echo "band,vctrl_v,f_ghz" > "$dir/search.csv"
for bit in 4 2 1; do
  trial=$((band + bit))
  end=$search_stop
  (( trial < 2 )) && end=$stop_low
  f=$(frequencies search$trial "$trial" "$search_step" "$end" "$search_from" "$search_v")
  echo "$trial,$search_v,$f" >> "$dir/search.csv"
  if awk -v f="$f" -v target="$target_ghz" 'BEGIN { exit !(f < target) }'; then
    band=$trial
  fi
done

end=$stop
(( band < 2 )) && end=$stop_low
if [[ $method == curve ]]; then
  # that band's curve over the window
  frequencies curve "$band" "$step" "$end" "$from" $window > "$dir/curve.txt"
  echo "band,vctrl_v,f_ghz" > "$dir/tuning.csv"
  paste -d, <(tr ' ' '\n' <<< "$window" | sed '/^$/d') "$dir/curve.txt" | sed "s/^/$band,/" >> "$dir/tuning.csv"
  (( $(wc -l < "$dir/tuning.csv") == 8 )) || die "the curve of band $band does not have seven points"

  # lock point on the cubic through the four samples nearest the target
  read -r vctrl kvco < <(awk -F, -v target="$target_ghz" '
    NR > 1 { n++; v[n] = $2; f[n] = $3 }
    function curve(x,   i, j, term, sum) {
      sum = 0
      for (i = first; i < first + 4; i++) {
        term = f[i]
        for (j = first; j < first + 4; j++)
          if (j != i) term *= (x - v[j]) / (v[i] - v[j])
        sum += term
      }
      return sum
    }
    END {
      for (k = 1; k < n; k++)
        if ((f[k] - target) * (f[k + 1] - target) <= 0) break
      if (k >= n || n < 4) exit 1
      first = k - 1
      if (first < 1) first = 1
      if (first + 3 > n) first = n - 3
      low = v[k]; high = v[k + 1]
      rising = curve(high) > curve(low)
      for (step = 0; step < 60; step++) {
        middle = (low + high) / 2
        if ((curve(middle) < target) == rising) low = middle; else high = middle
      }
      h = 1e-4
      printf "%.5f %.4f\n", middle, (curve(middle + h) - curve(middle - h)) / (2 * h)
    }' "$dir/tuning.csv") || die "band $band does not reach $target_ghz GHz inside the window"
else
  # secant steps in that band, from the search's own point when it has one
  low=0.2
  high=$(awk -v vdd="$vdd" 'BEGIN { print vdd - 0.2 }')
  clip() {
    awk -v v="$1" -v low="$low" -v high="$high" 'BEGIN { printf "%.5f", v < low ? low : (v > high ? high : v) }'
  }
  v0=$search_v
  f0=$(awk -F, -v band="$band" '$1 == band { print $3 }' "$dir/search.csv")
  [ -n "$f0" ] || f0=$(frequencies secant0 "$band" "$step" "$end" "$from" "$v0")
  # A ring's frequency moves by roughly 0.8 of itself a volt over the window.
  vctrl=$(clip "$(awk -v v="$v0" -v f="$f0" -v t="$target_ghz" 'BEGIN { print v + (t - f) / (0.8 * f) }')")
  for attempt in 1 2 3 4; do
    f1=$(frequencies secant$attempt "$band" "$step" "$end" "$from" "$vctrl")
    last=secant${attempt}_0
    kvco=$(awk -v a="$f0" -v b="$f1" -v u="$v0" -v w="$vctrl" 'BEGIN { if (w == u) exit 1; printf "%.4f", (b - a) / (w - u) }') \
      || die "band $band does not reach $target_ghz GHz inside the window"
    if awk -v f="$f1" -v t="$target_ghz" 'BEGIN { exit !((f - t) ^ 2 <= (0.001 * t) ^ 2) }'; then
      break
    fi
    awk -v k="$kvco" 'BEGIN { exit !(k > 0) }' || die "vctrl does not move the ring in band $band"
    next_v=$(clip "$(awk -v v="$vctrl" -v f="$f1" -v t="$target_ghz" -v k="$kvco" 'BEGIN { print v + (t - f) / k }')")
    v0=$vctrl
    f0=$f1
    vctrl=$next_v
  done
  awk -v f="$f1" -v t="$target_ghz" 'BEGIN { exit !((f - t) ^ 2 <= (0.001 * t) ^ 2) }' \
    || die "band $band reaches $f1 GHz at vctrl = $vctrl V, not within 0.1 % of $target_ghz GHz"
  ring_ma=$("$measure" power "$dir/$last.txt" ring_current --vdd "$vdd" --from "$from" --to "$end" | value current_ma) \
    || die "no ring current in $dir/$last.txt"
fi

# operating point at the lock point, for benches that start from it
deck lock "$band" "alter vctrl dc=$vctrl"$'\n'"op"$'\n'"print all > $dir/lock.txt"$'\n'
nodeset < "$dir/lock.txt" > "$dir/lock.nodeset" || die "no operating point in $dir/lock.txt"

times > "$dir/times.txt"
{
  figure band "$band"
  figure vctrl_v "$vctrl"
  figure kvco_ghz_per_v "$kvco"
  figure search_v "$search_v"
  if [[ $method == secant ]]; then
    figure f_ghz "$f1"
    figure ring_ma "$ring_ma"
  fi
  figure cpu_s "$(tr 'ms' '  ' < "$dir/times.txt" | awk 'NR == 2 { printf "%.1f", 60 * $1 + $2 + 60 * $3 + $4 }')"
} | tee "$dir/operating_point.out"
