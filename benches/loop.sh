#!/usr/bin/env bash
# Loop bench at N = 16: settling run with the fitted oscillator, then held cycles on transistors
set -euo pipefail

ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"

ratio=16
target_ghz=4.8
period=3.333333333e-9
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
search_v=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", 0.2 + 0.10 * (vdd - 0.4) }')

prepare_folder "$dir"
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kit.sp"

# band, as the search would pick it: the highest band still below target at the search voltage
RING_POINTS=2 SIGNOFF_DIR=$dir/search bash "$ROOT/benches/ring.sh" > "$dir/search.log" \
  || die "ring bench failed on the band ends (see $dir/search.log)"
band=$(awk -F, -v target="$target_ghz" -v vs="$search_v" '
  NR > 1 {
    if (!($1 in v0)) { v0[$1] = $2; f0[$1] = $3 } else { v1[$1] = $2; f1[$1] = $3 }
  }
  END {
    best = 0
    for (b in v0) {
      f = f0[b] + (f1[b] - f0[b]) * (vs - v0[b]) / (v1[b] - v0[b])
      if (f < target && b + 0 > best) best = b + 0
    }
    print best
  }' "$dir/search/tuning.csv")

# that band's curve over the window
RING_BANDS=$band RING_POINTS=7 SIGNOFF_DIR=$dir/curve bash "$ROOT/benches/ring.sh" > "$dir/curve.log" \
  || die "ring bench failed on band $band (see $dir/curve.log)"
tuning=$dir/curve/tuning.csv
read -r lock_v kvco_ghz < <(awk -F, -v target="$target_ghz" '
  NR > 1 { n++; v[n] = $2; f[n] = $3 }
  END {
    for (k = 1; k < n; k++)
      if ((f[k] - target) * (f[k + 1] - target) <= 0) {
        slope = (f[k + 1] - f[k]) / (v[k + 1] - v[k])
        printf "%.5f %.4f\n", v[k] + (target - f[k]) / slope, slope
        exit
      }
    exit 1
  }' "$tuning") || die "band $band does not reach $target_ghz GHz inside the window"

# behavioural oscillator fit: five points of the measured curve
fit=$(awk -F, 'NR > 1 { n++; v[n] = $2; f[n] = $3 }
  END {
    for (k = 0; k < 5; k++) {
      i = 1 + int(k * (n - 1) / 4 + 0.5)
      printf ".param fit_v%d=%s fit_f%d=%s\n", k, v[i], k, f[i]
    }
  }' "$tuning")

# settled bias, so that neither run spends its first 100 ns starting the reference
cat > "$dir/bias.sp" <<EOF
* bias start-up
.include $header
.include $netlist
Vdd vdd 0 {vdd}
Rpower_down 0 power_down 1k
Xbias vdd 0 power_down vbn vbp bias
Cvbn vbn 0 50f
Cvbp vbp 0 50f
.options method=trap
.tran 10p 300n 0 100p uic
.control
run
let vbn_end = v(vbn)[length(time) - 1]
let vbp_end = v(vbp)[length(time) - 1]
let pgate_end = v(xbias.pgate)[length(time) - 1]
let ngate_end = v(xbias.ngate)[length(time) - 1]
let raw_end = v(xbias.vbn_raw)[length(time) - 1]
echo "bias_vbn = \$&vbn_end"
echo "bias_vbp = \$&vbp_end"
echo "bias_pgate = \$&pgate_end"
echo "bias_ngate = \$&ngate_end"
echo "bias_raw = \$&raw_end"
.endc
.end
EOF
run_ngspice "$dir/bias.sp" "$dir/bias.log"
bias_ic() {
  local prefix=$1
  awk -v p="$prefix" '
    $1 == "bias_vbn" { printf " v(%svbn)=%s", p, $3 }
    $1 == "bias_vbp" { printf " v(%svbp)=%s", p, $3 }
    $1 == "bias_pgate" { printf " v(%sxbias.pgate)=%s", p, $3 }
    $1 == "bias_ngate" { printf " v(%sxbias.ngate)=%s", p, $3 }
    $1 == "bias_raw" { printf " v(%sxbias.vbn_raw)=%s", p, $3 }' "$dir/bias.log"
}

# static codes through a logic output's impedance
codes() {
  local b0=$((band & 1)) b1=$(((band >> 1) & 1)) b2=$(((band >> 2) & 1))
  local pair name level
  echo "Vhigh high 0 {vdd}"
  for pair in band0:$b0 band1:$b1 band2:$b2 ratio0:0 ratio1:1 icp0:1 icp1:0 vc_hold:0 power_down:0; do
    name=${pair%%:*}
    level=${pair##*:}
    if [ "$level" = 1 ]; then echo "R${name} high ${name} 1k"; else echo "R${name} 0 ${name} 1k"; fi
  done
}

# Settling run: 50 ps reference phase step, then a 0.25 % frequency step
settle_run() {
  settle_start=2e-9
  step_at=12e-9
  fstep_at=212e-9
  settle_cycles=124
  settle_end=$(awk -v s="$settle_start" -v n="$settle_cycles" -v p="$period" 'BEGIN { printf "%.4e", s + (n - 0.5) * p }')
  first_phase=$(awk -v s="$settle_start" -v r="$ratio" -v t="$target_ghz" 'BEGIN { printf "%.6f", 1 - s * t * 1e9 / r }')
  {
    echo "* tisane-ring loop settling run"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $dir/kit.sp"
    echo ".include $ROOT/spice/behavioural/vco_div.sp"
    echo "$fit"
    echo "Vdd vdd 0 {vdd}"
    echo "Vbench vbench 0 {vdd}"
    bash "$ROOT/benches/lib/ref_source.sh" Vref_src ref_src "$vdd" "$settle_start" "$settle_cycles" "$step_at" 50 "$fstep_at" 2500
    echo "Xref_drive 0 vbench ref_src ref BUFx2_ASAP7_75t_R"
    codes
    cat <<EOF
Rpump_en high pump_en 1k
Xbias vdd 0 power_down vbn vbp bias
Xpfd vdd 0 ref div up dn pfd
Xpump vdd 0 up dn pump_en icp0 icp1 vbn vbp vctrl dummy charge_pump
Xfollow vdd 0 vctrl dummy vbn unity_gain_amp
Xfilter vdd 0 vctrl vsearch vc_hold loop_filter
Xsearch vdd 0 vc_hold vsearch search_voltage
Xoscillator vdd 0 vctrl div_raw vco_div ratio=$ratio
* the counter's output stage, as a kit buffer
Xdiv_drive 0 vdd div_raw div BUFx2_ASAP7_75t_R
.ic v(vctrl)=$lock_v v(xfilter.c1_top)=$lock_v v(dummy)=$lock_v v(xoscillator.phase)=$first_phase
.ic v(vdd)=$vdd v(vbench)=$vdd v(high)=$vdd v(xref_drive.an)=$vdd$(bias_ic "")
* Steps over 2 ps lose Newton convergence at the detector's edges, and so does a start with the
* reference buffer's inner node low, which glitches ref at t = 0.
.options method=trap rshunt=1e10
.tran 2p $settle_end uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata $dir/settle.dat v(ref) v(div) v(vctrl)
rusage all
.endc
.end
EOF
  } > "$dir/settle.sp"
  run_ngspice "$dir/settle.sp" "$dir/settle.log"

  last10_from=$(awk -v e="$settle_end" -v p="$period" 'BEGIN { printf "%.6e", e - 10.2 * p }')
  "$measure" phase "$dir/settle.dat" 'v(ref)' 'v(div)' --level "$half" --from "$last10_from" > "$dir/settle.phase" \
    || die "settling run: phase measurement failed"
  settle_error=$(value phase_error_max_ps < "$dir/settle.phase")
  settle_mean=$(value phase_error_mean_ps < "$dir/settle.phase")
}

# Transistor run: the whole core, preset to the lock point. At -40 C its start from uic stops with
# "timestep too small" on the reference net unless the step is held to 1 ps.
transistor_step=$(awk -v t="${SIGNOFF_TEMP:-25}" 'BEGIN { print (t < 0) ? "1p" : "2p" }')

transistor_deck() {
  local deck=$1 vctrl=$2 stop=$3 ref_first=$4 ref_cycles=$5 enable_at=$6 step_at=$7 fstep_at=${8:-1}
  local step=$transistor_step
  {
    echo "* tisane-ring transistor loop run"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $dir/kit.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "Vbench vbench 0 {vdd}"
    if [ "$ref_cycles" -gt 0 ]; then
      bash "$ROOT/benches/lib/ref_source.sh" Vref_src ref_src "$vdd" "$ref_first" "$ref_cycles" "$step_at" 50 "$fstep_at" 2500
    else
      echo "Vref_src ref_src 0 0"
    fi
    echo "Xref_drive 0 vbench ref_src ref BUFx2_ASAP7_75t_R"
    codes
    if [ "$enable_at" = never ]; then
      echo "Rpump_en 0 pump_en 1k"
    elif [ "$enable_at" = now ]; then
      echo "Rpump_en high pump_en 1k"
    else
      echo "Vpump_en pump_en_src 0 pwl(0 0 $enable_at 0 $(awk -v t="$enable_at" 'BEGIN { print t + 30e-12 }') {vdd})"
      echo "Rpump_en pump_en_src pump_en 1k"
    fi
    cat <<EOF
Xcore vdd 0 ref band0 band1 band2 ratio0 ratio1 icp0 icp1 pump_en vc_hold power_down div_clk
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 tx_clk pll_core

* receivers
Xreceiver0 0 vdd phase0 received0 INVx2_ASAP7_75t_R
Xreceiver1 0 vdd phase1 received1 INVx2_ASAP7_75t_R
Xreceiver2 0 vdd phase2 received2 INVx2_ASAP7_75t_R
Xreceiver3 0 vdd phase3 received3 INVx2_ASAP7_75t_R
Xreceiver4 0 vdd phase4 received4 INVx2_ASAP7_75t_R
Xreceiver5 0 vdd phase5 received5 INVx2_ASAP7_75t_R
Xreceiver6 0 vdd phase6 received6 INVx2_ASAP7_75t_R
Xreceiver7 0 vdd phase7 received7 INVx2_ASAP7_75t_R
Ctx_line tx_clk 0 '2f*wire'
Xtx_receiver 0 vdd tx_clk tx_received BUFx4_ASAP7_75t_R

.ic v(xcore.vctrl)=$vctrl v(xcore.xfilter.c1_top)=$vctrl v(xcore.dummy)=$vctrl
.ic v(xcore.ring0)=$vdd v(xcore.ring4)=0.3
.ic v(vdd)=$vdd v(vbench)=$vdd v(high)=$vdd v(xref_drive.an)=$vdd$(bias_ic xcore.)
.options method=trap rshunt=1e10
.tran $step $stop 0 $step uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${deck%.sp}.dat v(ref) v(div_clk) v(phase0) v(xcore.vctrl) i(vdd)
rusage all
.endc
.end
EOF
  } > "$deck"
}

# Free-running passes find the control voltage of exactly 4.8 GHz and where div_clk rises.
# A later run repeats the last pass up to the pump's enable, so it keeps that pass's vctrl.
# vctrl takes about 15 ns to settle from the kick that uic gives it, so frequency and edges are
# taken after that.
free_passes() {
  free_stop=24e-9
  next_vctrl=$lock_v
  for pass in 1 2 3; do
    vctrl=$next_vctrl
    free=$dir/free$pass
    transistor_deck "$free.sp" "$vctrl" "$free_stop" 1e-9 3 never 1
    run_ngspice "$free.sp" "$free.log"
    "$measure" frequency "$free.dat" 'v(phase0)' --level "$half" --from 15e-9 > "$free.frequency" \
      || die "transistor run: the ring does not oscillate (see $free.log)"
    f_ghz=$(value frequency_ghz < "$free.frequency")
    # the ring bench's gain first, then the secant through the last two passes
    if [ "$pass" -gt 1 ]; then
      slope=$(awk -v f0="$f_last" -v f1="$f_ghz" -v v0="$v_last" -v v1="$vctrl" -v k="$kvco_ghz" \
        'BEGIN { s = (f1 - f0) / (v1 - v0); print (s > 0.2 * k && s < 5 * k) ? s : k }')
    else
      slope=$kvco_ghz
    fi
    f_last=$f_ghz
    v_last=$vctrl
    read -r off_ppm next_vctrl < <(awk -v f="$f_ghz" -v t="$target_ghz" -v v="$vctrl" -v k="$slope" \
      'BEGIN { printf "%.1f %.5f\n", (f / t - 1) * 1e6, v + (t - f) / k }')
    awk -v o="$off_ppm" 'BEGIN { exit !(o < 200 && o > -200) }' && break
  done
  "$measure" edges "$free.dat" 'v(div_clk)' --level "$half" --from 15e-9 > "$free.edges" \
    || die "transistor run: no divider edges (see $free.log)"
  div_edge=$(awk '$1 == "edge" { last = $3 } END { print last * 1e-9 }' "$free.edges")
  "$measure" edges "$free.dat" 'v(ref)' --level "$half" > "$free.ref" \
    || die "transistor run: no reference edges (see $free.log)"
  ref_delay=$(awk '$1 == "edge" { printf "%.4e", $3 * 1e-9 - 1e-9; exit }' "$free.ref")
}

# Held run: reference edges on the divider's, pump on, ten held cycles, then a 50 ps phase step
vctrl_at() {
  awk -v t="$1" 'NR > 1 && $1 >= t { print $5; exit }' "$dir/held.dat"
}

# The reference source leads the divider's edge by the reference buffer's delay and by the static
# phase offset that the settling run ended with, so the held cycles start at the loop's own lock point.
held_run() {
  held_first=$(awk -v e="$div_edge" -v d="$ref_delay" -v o="${settle_mean:-0}" -v p="$period" \
    'BEGIN { e -= d + o * 1e-12; while (e > 9e-9) e -= p; printf "%.6e", e }')
  enable_at=$(awk -v e="$div_edge" 'BEGIN { printf "%.6e", e + 0.3e-9 }')
  held_from=$(awk -v e="$div_edge" -v p="$period" 'BEGIN { printf "%.6e", e + 0.5 * p }')
  held_to=$(awk -v f="$held_from" -v p="$period" 'BEGIN { printf "%.6e", f + 10 * p }')
  phase_step_at=$(awk -v t="$held_to" -v p="$period" 'BEGIN { printf "%.6e", t + 0.2 * p }')
  held_stop=$(awk -v t="$held_to" -v p="$period" 'BEGIN { printf "%.6e", t + 8.6 * p }')
  cycles=$(awk -v f="$held_first" -v s="$held_stop" -v p="$period" 'BEGIN { print int((s - f) / p) + 1 }')
  transistor_deck "$dir/held.sp" "$vctrl" "$held_stop" "$held_first" "$cycles" "$enable_at" "$phase_step_at"
  run_ngspice "$dir/held.sp" "$dir/held.log"

  "$measure" phase "$dir/held.dat" 'v(ref)' 'v(div_clk)' --level "$half" --from "$held_from" --to "$held_to" \
    > "$dir/held.phase" || die "transistor run: phase measurement failed"
  held_error=$(value phase_error_max_ps < "$dir/held.phase")
  "$measure" frequency "$dir/held.dat" 'v(div_clk)' --level "$half" --from "$held_from" --to "$held_to" \
    > "$dir/held.count" || die "transistor run: divider count failed"
  "$measure" frequency "$dir/held.dat" 'v(phase0)' --level "$half" --from "$held_from" --to "$held_to" \
    > "$dir/held.ring" || die "transistor run: ring frequency failed"
  count=$(awk -v r="$(value period_ps < "$dir/held.ring")" -v d="$(value period_ps < "$dir/held.count")" \
    'BEGIN { printf "%.3f", d / r }')
  "$measure" spur "$dir/held.dat" 'v(xcore.vctrl)' --fref 300e6 --kvco "$(awk -v k="$kvco_ghz" 'BEGIN { print k * 1e9 }')" \
    --from "$held_from" --to "$held_to" > "$dir/held.spur" || die "transistor run: spur measurement failed"
  "$measure" power "$dir/held.dat" 'i(vdd)' --vdd "$vdd" --from "$held_from" --to "$held_to" > "$dir/held.power" \
    || die "transistor run: power measurement failed"

  # correction: after the reference steps late, vctrl must fall and the error must shrink
  after_from=$(awk -v t="$phase_step_at" 'BEGIN { printf "%.6e", t - 0.1e-9 }')
  "$measure" phase "$dir/held.dat" 'v(ref)' 'v(div_clk)' --level "$half" --from "$after_from" --list \
    > "$dir/step.phase" || die "transistor run: phase step measurement failed"
  # vctrl a cycle before the first late edge and two cycles after it, at the same point of the cycle
  first_late=$(awk '$1 == "edge" { print $3 * 1e-9; exit }' "$dir/step.phase")
  vctrl_before=$(vctrl_at "$(awk -v t="$first_late" -v p="$period" 'BEGIN { print t - p + 1.5e-9 }')")
  vctrl_after=$(vctrl_at "$(awk -v t="$first_late" -v p="$period" 'BEGIN { print t + 2 * p + 1.5e-9 }')")
  correction=$(awk -v before="$vctrl_before" -v after="$vctrl_after" '
    $1 == "edge" { n++; e[n] = $4 }
    END {
      first = e[1] < 0 ? -e[1] : e[1]
      last = e[n] < 0 ? -e[n] : e[n]
      print (n >= 4 && e[1] < 0 && after < before && last < first) ? 1 : -1
    }' "$dir/step.phase")
}

# Full transistor settling run: the same steps as the settling run, on the whole core
full_run() {
  held_first=$(awk -v e="$div_edge" -v p="$period" 'BEGIN { while (e > 9e-9) e -= p; printf "%.6e", e }')
  enable_at=$(awk -v e="$div_edge" 'BEGIN { printf "%.6e", e + 0.3e-9 }')
  phase_step_at=$(awk -v e="$div_edge" -v p="$period" 'BEGIN { printf "%.6e", e + 3.2 * p }')
  fstep_at=$(awk -v t="$phase_step_at" 'BEGIN { printf "%.6e", t + 200e-9 }')
  full_stop=$(awk -v t="$fstep_at" 'BEGIN { printf "%.6e", t + 200e-9 }')
  cycles=$(awk -v f="$held_first" -v s="$full_stop" -v p="$period" 'BEGIN { print int((s - f) / p) + 1 }')
  transistor_deck "$dir/full.sp" "$vctrl" "$full_stop" "$held_first" "$cycles" "$enable_at" "$phase_step_at" "$fstep_at"
  run_ngspice "$dir/full.sp" "$dir/full.log"
  last10_from=$(awk -v e="$full_stop" -v p="$period" 'BEGIN { printf "%.6e", e - 10.2 * p }')
  "$measure" phase "$dir/full.dat" 'v(ref)' 'v(div_clk)' --level "$half" --from "$last10_from" > "$dir/full.phase" \
    || die "full transistor run: phase measurement failed"
}

cpu_seconds() {
  awk '/^Total analysis time/ { t = $NF } END { if (t == "") exit 1; print t }' "$1"
}

case ${LOOP_RUN:-two-run} in
  two-run)
    settle_run
    free_passes
    held_run
    lock_error=$(awk -v a="$settle_error" -v b="$held_error" 'BEGIN {
      a = (a < 0) ? -a : a; b = (b < 0) ? -b : b; printf "%.3f", (a > b) ? a : b }')
    figure band "$band"
    figure lock_vctrl_v "$vctrl"
    figure kvco_lock_ghz_per_v "$kvco_ghz"
    figure free_running_offset_ppm "$off_ppm"
    figure lock_error_settle_ps "$settle_error"
    figure lock_error_transistor_ps "$held_error"
    figure ring_cycles_per_divider_cycle "$count"
    figure step_error_first_ps "$(awk '$1 == "edge" { print $4; exit }' "$dir/step.phase")"
    figure step_error_last_ps "$(awk '$1 == "edge" { e = $4 } END { print e }' "$dir/step.phase")"
    figure settle_cpu_s "$(cpu_seconds "$dir/settle.log")"
    figure held_cpu_s "$(cpu_seconds "$dir/held.log")"
    figure lock_error_ps "$lock_error"
    figure correction_sign "$correction"
    figure spur_dbc "$(value spur_dbc < "$dir/held.spur")"
    figure power_mw "$(value power_mw < "$dir/held.power")"
    ;;
  timing)
    # 20 ns of the whole transistor loop from its preset, pump on from the start
    timing_cycles=6
    transistor_deck "$dir/timing.sp" "$lock_v" 20e-9 1e-9 "$timing_cycles" now 1 1
    run_ngspice "$dir/timing.sp" "$dir/timing.log"
    figure timing_cpu_s "$(cpu_seconds "$dir/timing.log")"
    figure timing_steps "$(awk '/^Accepted timepoints/ { v = $NF } END { print v }' "$dir/timing.log")"
    ;;
  full)
    free_passes
    full_run
    figure band "$band"
    figure lock_vctrl_v "$vctrl"
    figure full_cpu_s "$(cpu_seconds "$dir/full.log")"
    figure lock_error_full_ps "$(value phase_error_max_ps < "$dir/full.phase")"
    ;;
  *)
    die "LOOP_RUN must be two-run, timing or full"
    ;;
esac
