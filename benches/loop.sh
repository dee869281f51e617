#!/usr/bin/env bash
# Loop bench at N = 16: settling run with the fitted oscillator, then held cycles on transistors
set -euo pipefail

ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
temp_c=$(awk '$1 == ".temp" { print $2 }' "$header")
[ -n "$temp_c" ] || die "no .temp in $header"
measure=$ROOT/build/bin/tisane-measure
model=$ROOT/build/bin/tisane-model
[ -x "$measure" ] && [ -x "$model" ] || die "build/bin/tisane-measure or tisane-model is missing (make tools)"

ratio=16
target_ghz=4.8
period=3.333333333e-9
tolerance_ppm=200
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

prepare_folder "$dir"
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kit.sp"

# parents, unless the netlist holds them
parents=$dir/parents.sp
: > "$parents"
for parent in ring vco tx_buffer pll_core; do
  if ! grep -qiE "^\.subckt +$parent " "$netlist"; then
    echo ".include $ROOT/spice/$parent.sp" >> "$parents"
  fi
done

# The result goes to elapsed, because a command substitution would count a subshell's children.
cpu_since() {
  local start=$1
  cpu_now
  elapsed=$(awk -v a="$start" -v b="$cpu" 'BEGIN { printf "%.1f", b - a }')
}

cpu_now
bench_start=$cpu

# band, as the three-step search picks it, its curve over the window and the lock point on it
bash "$ROOT/benches/lib/operating_point.sh" "$dir/operating_point" "$target_ghz" > "$dir/operating_point.out" \
  || die "no band and control voltage for $target_ghz GHz (see $dir/operating_point.out)"
band=$(value band < "$dir/operating_point.out")
lock_v=$(value vctrl_v < "$dir/operating_point.out")
kvco_ghz=$(value kvco_ghz_per_v < "$dir/operating_point.out")

# pump code as the logic's trim table sets it for this band and ratio
icp_code=$("$model" codes | value "icp_code_n${ratio}_band$band") \
  || die "no pump code from the logic for band $band at N = $ratio"
tuning=$dir/operating_point/tuning.csv
cpu_since "$bench_start"
ring_cpu=$elapsed

# behavioural oscillator fit: the seven measured points
fit=$(awk -F, 'NR > 1 { printf ".param fit_v%d=%s fit_f%d=%s\n", NR - 2, $2, NR - 2, $3 }' "$tuning")
[ "$(grep -c fit_v <<< "$fit")" -eq 7 ] || die "the curve of band $band does not have seven points"

# static codes through a logic output's impedance
code_levels() {
  echo "band0:$((band & 1)) band1:$(((band >> 1) & 1)) band2:$(((band >> 2) & 1))"
  echo "ratio0:0 ratio1:1 icp0:$((icp_code & 1)) icp1:$(((icp_code >> 1) & 1)) icp2:$(((icp_code >> 2) & 1)) icp3:$(((icp_code >> 3) & 1))"
  echo "vc_hold:0 power_down:0 precharge:0"
}

codes() {
  local pair
  echo "Vhigh high 0 {vdd}"
  for pair in $(code_levels); do
    if [ "${pair##*:}" = 1 ]; then echo "R${pair%%:*} high ${pair%%:*} 1k"; else echo "R${pair%%:*} 0 ${pair%%:*} 1k"; fi
  done
}

ic_failure() {
  if grep -q "IC on non-existent node" "$1"; then
    die "an initial condition names a node that does not exist (see $1)"
  fi
}

# Presets
# The analog blocks of both runs are first solved at the preset control voltage, with vslow where
# vc_hold leaves it after the band search, and those node voltages become the initial conditions.
# The detector is left out of that solution and started idle by hand, because its keepers give the
# operating point a choice of states.
core_text() {
  local source=$netlist
  grep -qiE "^\.subckt +pll_core " "$netlist" || source=$ROOT/spice/pll_core.sp
  awk 'tolower($1) == ".subckt" && tolower($2) == "pll_core" { keep = 1 }
    keep { if ($0 ~ /^\+/) { sub(/^\+/, " "); line = line $0 } else { if (line != "") print line; line = $0 } }
    keep && tolower($1) == ".ends" { keep = 0; print line; line = "" }' "$source"
}

# vslow under the hold, from the re-centering path's own preset divider
# The ring bench's curve is taken there. Mid-supply is a few mV off it, and one mV of vslow moves
# the ring by several hundred ppm.
hold_vslow() {
  local name=$1 lines=$2
  {
    echo "* tisane-ring vslow under the hold"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $parents"
    echo "Vdd vdd 0 {vdd}"
    codes | sed 's/^Rvc_hold 0 /Rvc_hold high /'
    echo "Rpump_en 0 pump_en 1k"
    echo "Rup 0 up 1k"
    echo "Rdn 0 dn 1k"
    echo "$lines"
    cat <<EOF
.options rshunt=1e10
.control
op
print v(vslow)
.endc
.end
EOF
  } > "$dir/$name.hold.sp"
  run_ngspice "$dir/$name.hold.sp" "$dir/$name.hold.log"
  vslow_held=$(awk '$1 == "v(vslow)" && $2 == "=" { print $3 }' "$dir/$name.hold.log")
  [ -n "$vslow_held" ] || die "preset: no vslow under the hold in $dir/$name.hold.log"
}

# preset NAME PREFIX PUMP_LEVEL VCTRL, with the instance lines on stdin
preset() {
  local name=$1 prefix=$2 pump_level=$3 vctrl=$4 lines
  lines=$(cat)
  grep -qE " (vco|recenter)$" <<< "$lines" && hold_vslow "$name" "$lines"
  {
    echo "* tisane-ring analog preset"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $parents"
    echo "Vdd vdd 0 {vdd}"
    codes
    if [ "$pump_level" = 1 ]; then echo "Rpump_en high pump_en 1k"; else echo "Rpump_en 0 pump_en 1k"; fi
    echo "Rup 0 up 1k"
    echo "Rdn 0 dn 1k"
    echo "$lines"
    echo ".ic v(vctrl)=$vctrl v(xfilter.c1_top)=$vctrl"
    grep -qE " (vco|recenter)$" <<< "$lines" && echo ".ic v(vslow)=$vslow_held"
    cat <<EOF
.options method=trap rshunt=1e10
.tran 1p 1p
.control
set filetype=ascii
run
write $dir/$name.preset.raw
.endc
.end
EOF
  } > "$dir/$name.preset.sp"
  run_ngspice "$dir/$name.preset.sp" "$dir/$name.preset.log"
  ic_failure "$dir/$name.preset.log"
  awk -v prefix="$prefix" '
    /^No. Variables:/ { count = $3 }
    /^Variables:/ { names = 1; next }
    /^Values:/ { names = 0; values = 1; k = 0; next }
    names { name[$1] = $2; kind[$1] = $3 }
    values && k < count { value[k] = (k == 0) ? $2 : $1; k++ }
    END {
      for (i = 1; i < count; i++) {
        node = name[i]
        sub(/^v\(/, "", node)
        sub(/\)$/, "", node)
        if (kind[i] != "voltage" || node ~ /#/) continue
        if (node ~ /^(vdd|high|band[0-2]|ratio[01]|icp[0-3]|pump_en|vc_hold|power_down|precharge|ring0|ring4)$/) continue
        printf ".ic v(%s%s)=%.6g\n", prefix, node, value[i]
        found++
      }
      if (found < 20) exit 1
    }' "$dir/$name.preset.raw" > "$dir/$name.ic" || die "preset: too few nodes in $dir/$name.preset.raw"
}

# divider start: a short run of the divider alone with its input low, from all nodes at zero
# Its latches give the operating point a choice of states, so any state the run settles in serves,
# and every start state of the counter falls into its counting loop.
divider_state() {
  local lines
  lines=$(core_text | awk '/^X/ && $NF ~ /^(div2_tspc|counter678)$/' | sed -E 's/ vss( |$)/ 0\1/g')
  [ "$(grep -c . <<< "$lines")" -eq 2 ] || die "the core has no divide-by-2 and counter to start"
  {
    echo "* tisane-ring divider start state"
    echo ".include $header"
    echo ".include $netlist"
    echo "Vdd vdd 0 {vdd}"
    codes
    echo "Rdivider_in 0 divider_in 1k"
    echo "$lines"
    cat <<EOF
.options method=trap rshunt=1e10
.tran 1p 300p 0 2p uic
.control
set filetype=ascii
run
write $dir/divider.raw
.endc
.end
EOF
  } > "$dir/divider.sp"
  run_ngspice "$dir/divider.sp" "$dir/divider.log"
  awk '
    /^No. Variables:/ { count = $3 }
    /^Variables:/ { names = 1; next }
    /^Values:/ { names = 0; values = 1; k = 0; next }
    names { name[$1] = $2; kind[$1] = $3 }
    values { value[k] = (k == 0) ? $2 : $1; k = (k + 1) % count }
    END {
      for (i = 1; i < count; i++) {
        node = name[i]
        sub(/^v\(/, "", node)
        sub(/\)$/, "", node)
        if (kind[i] != "voltage" || node ~ /#/) continue
        if (node ~ /^(vdd|high|band[0-2]|ratio[01]|icp[0-3]|pump_en|vc_hold|power_down|precharge|divider_in)$/) continue
        printf ".ic v(%s%s)=%.6g\n", (node == "div_clk") ? "" : "xcore.", node, value[i]
        found++
      }
      if (found < 10) exit 1
    }' "$dir/divider.raw" > "$dir/divider.ic" || die "divider start: too few nodes in $dir/divider.raw"
}

# idle detector, kit drivers and static codes
start_state() {
  local prefix=$1 flop pair
  for flop in xref_flop xdiv_flop; do
    echo ".ic v(${prefix}xpfd.$flop.arm_top)=$vdd v(${prefix}xpfd.$flop.arm)=$vdd v(${prefix}xpfd.$flop.state)=$vdd v(${prefix}xpfd.$flop.state_mid)=$vdd"
  done
  echo ".ic v(${prefix}xpfd.both_b)=$vdd v(${prefix}xpfd.nand_mid)=0 v(${prefix}xpfd.delay1)=0 v(${prefix}xpfd.delay2)=$vdd v(${prefix}xpfd.reset)=0"
  echo ".ic v(vdd)=$vdd v(vbench)=$vdd v(high)=$vdd v(xref_drive.an)=$vdd v(ref)=0"
  for pair in $(code_levels); do
    echo ".ic v(${pair%%:*})=$(awk -v l="${pair##*:}" -v v="$vdd" 'BEGIN { print l * v }')"
  done
}

# Settling run: 50 ps reference phase step after three cycles, a 0.25 % frequency step 38 cycles later,
# and 60 cycles for the filter zero's slow tail to settle
# The frequency step waits until the phase step's tail has settled at the slowest corner, so the
# agreement's pre-step mean is not taken on a drifting error.
settle_run() {
  local start
  cpu_now
  start=$cpu
  preset settle "" 1 "$lock_v" <<EOF
Xbias vdd 0 power_down vbn_bias vbp vtail vtail_p vtail_ota bias
Xrecenter vdd 0 vctrl high vtail_p vtail_ota vtail vslow recenter
Xtune vdd 0 vctrl vc_hold vtail vtune precharge tune_converter
Xpump_reference vdd 0 power_down vtail vtune vbn_bias vbn pump_reference
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp vctrl dummy charge_pump
Xfollow vdd 0 vctrl dummy vbn unity_gain_amp
Xfilter vdd 0 vctrl vsearch vc_hold loop_filter
Xsearch vdd 0 vc_hold vsearch search_voltage
EOF
  settle_vslow=$vslow_held
  measure_blocks
  slow_gain_at_hold
  write_model_params
  slow=$(awk '{ printf ".param slow_v%d=%s slow_g%d=%s\n", NR - 1, $1, NR - 1, $2 }' "$dir/slow_gain.txt")
  settle_start=1e-9
  settle_cycles=101
  state_cycle=36
  step_at=$(awk -v s="$settle_start" -v p="$period" 'BEGIN { printf "%.4e", s + 2.5 * p }')
  fstep_at=$(awk -v s="$settle_start" -v p="$period" 'BEGIN { printf "%.4e", s + 40.5 * p }')
  settle_end=$(awk -v s="$settle_start" -v n="$settle_cycles" -v p="$period" 'BEGIN { printf "%.4e", s + (n - 0.5) * p }')
  first_phase=$(awk -v s="$settle_start" -v r="$ratio" -v t="$target_ghz" 'BEGIN { printf "%.6f", 1 - s * t * 1e9 / r }')
  state_at=$(awk -v s="$settle_start" -v k="$state_cycle" -v p="$period" 'BEGIN { printf "%.6e", s + (k - 1.5) * p + 50e-12 }')
  {
    echo "* tisane-ring loop settling run"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $dir/kit.sp"
    echo ".include $ROOT/spice/behavioural/vco_div.sp"
    echo "$fit"
    echo "$slow"
    echo "Vdd vdd 0 {vdd}"
    echo "Vbench vbench 0 {vdd}"
    bash "$ROOT/benches/lib/ref_source.sh" Vref_src ref_src "$vdd" "$settle_start" "$settle_cycles" "$step_at" 50 "$fstep_at" 2500
    echo "Xref_drive 0 vbench ref_src ref BUFx2_ASAP7_75t_R"
    codes
    cat <<EOF
Rpump_en high pump_en 1k
* The pump reference sees the core's tail line and tune line. The re-centering path starts from
* its preset and is released with the pump, and the fitted oscillator follows vslow.
Xbias vdd 0 power_down vbn_bias vbp vtail vtail_p vtail_ota bias
Xrecenter vdd 0 vctrl vc_hold vtail_p vtail_ota vtail vslow recenter
Xtune vdd 0 vctrl vc_hold vtail vtune precharge tune_converter
Xpump_reference vdd 0 power_down vtail vtune vbn_bias vbn pump_reference
Xref_input vdd 0 ref ref_edge ref_input
Xdiv_input vdd 0 div div_edge ref_input
.ic v(xref_input.inverted)=$vdd v(xref_input.second)=0 v(xref_input.third)=$vdd v(ref_edge)=0
.ic v(xdiv_input.inverted)=$vdd v(xdiv_input.second)=0 v(xdiv_input.third)=$vdd v(div_edge)=0
Xpfd vdd 0 ref_edge div_edge up dn pfd
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp vctrl dummy charge_pump
Xfollow vdd 0 vctrl dummy vbn unity_gain_amp
Xfilter vdd 0 vctrl vsearch vc_hold loop_filter
Xsearch vdd 0 vc_hold vsearch search_voltage
Xoscillator vdd 0 vctrl vslow div_raw vco_div ratio=$ratio
* the counter's output stage, as a kit buffer
Xdiv_drive 0 vdd div_raw div BUFx2_ASAP7_75t_R

* start: the preset, an idle detector with the divider low, and the drivers
* The operating point is solved with these held, and not skipped with uic, because a uic start
* leaves the devices' internal nodes at zero and put 23 mV on vctrl in the first 0.4 ns at ss_hot.
$(start_state "")
.include $dir/settle.ic
.ic v(xoscillator.phase)=$first_phase v(pump_en)=$vdd v(div_raw)=0 v(xdiv_drive.an)=$vdd v(div)=0
* Steps over 2 ps stop the run with "timestep too small" at a detector edge. The clocked pmos of a
* detector flop rests at zero drain-source voltage when its clock moves, where the kit model's
* gate-tunnelling current leaves Newton no solution.
.options method=trap rshunt=1e10
.tran 2p $settle_end 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $dir/settle.dat v(ref) v(div) v(vctrl) v(vslow) v(xfilter.c1_top)
meas tran state_vctrl find v(vctrl) at=$state_at
meas tran state_vc1 find v(xfilter.c1_top) at=$state_at
meas tran state_vslow find v(vslow) at=$state_at
rusage all
.endc
.end
EOF
  } > "$dir/settle.sp"
  run_ngspice "$dir/settle.sp" "$dir/settle.log"
  ic_failure "$dir/settle.log"
  cpu_since "$start"
  settle_cpu=$elapsed

  last10_from=$(awk -v e="$settle_end" -v p="$period" 'BEGIN { printf "%.6e", e - 10.2 * p }')
  "$measure" phase "$dir/settle.dat" 'v(ref)' 'v(div)' --level "$half" --from "$last10_from" > "$dir/settle.phase" \
    || die "settling run: phase measurement failed"
  settle_error=$(value phase_error_max_ps < "$dir/settle.phase")
  settle_mean=$(value phase_error_mean_ps < "$dir/settle.phase")

  # state half a period before the reference rise of the state cycle, for the model's start
  for name in vctrl vc1 vslow; do
    printf -v "state_$name" '%s' "$(awk -v name="state_$name" '$1 == name && $2 == "=" { print $3 }' "$dir/settle.log")"
  done
  [ -n "$state_vctrl" ] && [ -n "$state_vc1" ] && [ -n "$state_vslow" ] \
    || die "settling run: no state at cycle $state_cycle in $dir/settle.log"
}

# Icp R Kvco / N of the settling run at its state before the frequency step: the pump's up and dn
# currents from its own blocks with vctrl and vslow held there, the filter's R, and the slope of the
# fitted oscillator's segment times its vslow factor
settle_gain() {
  local current_up current_dn
  {
    echo "* tisane-ring pump of the settling run at its state"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $parents"
    echo "Vdd vdd 0 {vdd}"
    codes
    cat <<EOF
Rpump_en high pump_en 1k
Vup up 0 0
Vdn dn 0 0
Vvctrl vctrl 0 $state_vctrl
Vvslow vslow_source 0 $state_vslow
Rvslow vslow_source vslow 1
Xbias vdd 0 power_down vbn_bias vbp vtail vtail_p vtail_ota bias
Xrecenter vdd 0 vctrl vc_hold vtail_p vtail_ota vtail vslow recenter
Xtune vdd 0 vctrl vc_hold vtail vtune precharge tune_converter
Xpump_reference vdd 0 power_down vtail vtune vbn_bias vbn pump_reference
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp vctrl dummy charge_pump
Xfollow vdd 0 vctrl dummy vbn unity_gain_amp
.options rshunt=1e10
.control
alter vup dc=$vdd
op
let current = i(vvctrl)
echo "result pump_up \$&current"
alter vup dc=0
alter vdn dc=$vdd
op
let current = -i(vvctrl)
echo "result pump_dn \$&current"
.endc
.end
EOF
  } > "$dir/settle_pump.sp"
  run_ngspice "$dir/settle_pump.sp" "$dir/settle_pump.log"
  current_up=$(awk '$1 == "result" && $2 == "pump_up" { print $3 }' "$dir/settle_pump.log")
  current_dn=$(awk '$1 == "result" && $2 == "pump_dn" { print $3 }' "$dir/settle_pump.log")
  settle_icp_a=$(awk -v u="$current_up" -v d="$current_dn" 'BEGIN { if (!(u > 0 && d > 0)) exit 1; printf "%.5e", (u + d) / 2 }') \
    || die "settling run: the pump's up and dn currents read '$current_up' and '$current_dn' A (see $dir/settle_pump.log)"
  settle_kvco=$(awk -v v="$state_vctrl" -v s="$state_vslow" '
    function segment(x, n, xs,   k) {
      for (k = 1; k < n - 1 && x > xs[k + 1]; k++) ;
      return k
    }
    NR == FNR { fit_v[FNR] = $2; fit_f[FNR] = $3; fits = FNR; next }
    { slow_v[FNR] = $1; slow_g[FNR] = $2; slows = FNR }
    END {
      if (fits != 7 || slows != 5) exit 1
      k = segment(v, fits, fit_v)
      j = segment(s, slows, slow_v)
      factor = slow_g[j] + (slow_g[j + 1] - slow_g[j]) * (s - slow_v[j]) / (slow_v[j + 1] - slow_v[j])
      printf "%.5e", 1e9 * factor * (fit_f[k + 1] - fit_f[k]) / (fit_v[k + 1] - fit_v[k])
    }' <(awk -F, 'NR > 1 { print $1, $2, $3 }' "$tuning") "$dir/slow_gain.txt") \
    || die "settling run: no slope of the fitted oscillator at $state_vctrl V"
  settle_r_ohm=$(value r_ohm < "$dir/model.params") || die "no r_ohm in $dir/model.params"
  settle_loop_gain_hz=$(awk -v i="$settle_icp_a" -v r="$settle_r_ohm" -v k="$settle_kvco" -v n="$ratio" \
    'BEGIN { printf "%.5e", i * r * k / n }')
}

# Transistor session: one ngspice run of the whole core from its preset
# The core runs free with the pump off until free_stop. The run then pauses, finds the ring's frequency
# and the divider's last edge, places the reference edges on the divider's, turns the pump on and
# resumes. A pass that misses the target by more than the tolerance ends at the pause instead, so
# that the next pass can start from a corrected control voltage.
free_from=5.5e-9
free_stop=7.5e-9

transistor_step=2p

# reference source edges, the early two at 1 ns mid-point
edge=30e-12
early_start=$(awk -v e="$edge" 'BEGIN { printf "%.4e", 1e-9 - e / 2 }')

session() {
  local name=$1 vctrl=$2 layout=$3 last=$4
  local width fast_period fast_width pump_level static_offset
  width=$(awk -v p="$period" 'BEGIN { printf "%.6e", p / 2 - 30e-12 }')
  fast_period=$(awk -v p="$period" 'BEGIN { printf "%.6e", p / 1.0025 }')
  fast_width=$(awk -v p="$fast_period" 'BEGIN { printf "%.6e", p / 2 - 30e-12 }')
  # The whole run settles from wherever it starts, so only the held cycles take the settling run's offset.
  static_offset=0
  if [ "$layout" = held ]; then
    [ -n "${settle_mean:-}" ] || die "held cycles: no static phase offset from the settling run"
    static_offset=$(awk -v m="$settle_mean" 'BEGIN { printf "%.4e", m * 1e-12 }')
  fi
  [ -s "$dir/divider.ic" ] || divider_state
  preset "$name" xcore. 0 "$vctrl" < <(core_text \
    | awk '/^X/ && $NF ~ /^(charge_pump|unity_gain_amp|loop_filter|search_voltage|vco)$/' | sed -E 's/ vss( |$)/ 0\1/g')
  {
    echo "* tisane-ring transistor loop run"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $parents"
    echo ".include $dir/kit.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "Vbench vbench 0 {vdd}"
    cat <<EOF

* reference: held edges, late edges after the phase step, fast edges after the frequency step
* Two early edges give the reference buffer's delay. The rest are placed at the pause.
Vref_held ref_held 0 pulse(0 $vdd $early_start $edge $edge $width $period 2)
Vref_late ref_late ref_held pulse(0 $vdd 1 $edge $edge $width $period 1)
Vref_fast ref_src ref_late pulse(0 $vdd 1 $edge $edge $fast_width $fast_period 1)
Xref_drive 0 vbench ref_src ref BUFx2_ASAP7_75t_R
EOF
    codes
    pump_level=0
    if [ "$layout" = timing ]; then
      pump_level=$vdd
      echo "Rpump_en high pump_en 1k"
    else
      echo "Vpump_en pump_en_src 0 pulse(0 $vdd 1 30p 30p 1 2 1)"
      echo "Rpump_en pump_en_src pump_en 1k"
    fi
    cat <<EOF
Xcore vdd 0 ref band0 band1 band2 ratio0 ratio1 icp0 icp1 icp2 icp3 pump_en vc_hold power_down div_clk
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 tx_clk early late precharge pll_core

* receivers with their fan-out
* An output that drives nothing stops the run at -40 C with "timestep too small" from 2 ps steps
* on: the kit model's gate-tunnelling current leaves Newton no solution on a bare drain node.
Xreceiver0 0 vdd phase0 received0 INVx2_ASAP7_75t_R
Xreceiver1 0 vdd phase1 received1 INVx2_ASAP7_75t_R
Xreceiver2 0 vdd phase2 received2 INVx2_ASAP7_75t_R
Xreceiver3 0 vdd phase3 received3 INVx2_ASAP7_75t_R
Xreceiver4 0 vdd phase4 received4 INVx2_ASAP7_75t_R
Xreceiver5 0 vdd phase5 received5 INVx2_ASAP7_75t_R
Xreceiver6 0 vdd phase6 received6 INVx2_ASAP7_75t_R
Xreceiver7 0 vdd phase7 received7 INVx2_ASAP7_75t_R
Cfanout0 received0 0 0.5f
Cfanout1 received1 0 0.5f
Cfanout2 received2 0 0.5f
Cfanout3 received3 0 0.5f
Cfanout4 received4 0 0.5f
Cfanout5 received5 0 0.5f
Cfanout6 received6 0 0.5f
Cfanout7 received7 0 0.5f
Ctx_line tx_clk 0 '2f*wire'
Xtx_receiver 0 vdd tx_clk tx_received BUFx4_ASAP7_75t_R
Cfanout_tx tx_received 0 0.5f

* the logic's synchroniser inputs
Cearly_input early 0 0.6f
Clate_input late 0 0.6f

* start: the preset, the divider's state, an idle detector, the drivers and a kick on the ring
* The operating point is solved with these nodes held, and only the rest is free. A uic start
* would leave the transistors' internal drain nodes at zero, and their charge would kick the
* filtered bias and mid-window nodes at the first step. The receivers' outputs are held too,
* because a drain node with nothing else on it has no DC solution under the kit's gate tunnelling.
.include $dir/$name.ic
.include $dir/divider.ic
$(start_state xcore.)
.ic v(pump_en)=$pump_level v(xcore.ring0)=$vdd v(xcore.ring4)=0.3
.ic v(received0)=0 v(received1)=0 v(received2)=0 v(received3)=0 v(received4)=0 v(received5)=0
.ic v(received6)=0 v(received7)=0 v(tx_received)=0

.options method=trap rshunt=1e10 noopiter
.tran $transistor_step $(session_stop "$layout") 0 $transistor_step
.control
set wr_singlescale
set wr_vecnames
EOF
    session_control "$name" "$layout" "$last"
    cat <<EOF
rusage all
.endc
.end
EOF
  } > "$dir/$name.sp"
  op_settings "$name"
  if [ "$op_options" = uic ]; then
    sed -i -e 's/^\.options method=trap rshunt=1e10 noopiter$/.options method=trap rshunt=1e10/' \
      -e 's/^\(\.tran .*\)$/\1 uic/' "$dir/$name.sp"
  else
    sed -i "s/^\.options method=trap rshunt=1e10 noopiter\$/.options method=trap rshunt=1e10 $op_options/" "$dir/$name.sp"
  fi
  run_ngspice "$dir/$name.sp" "$dir/$name.log"
  ic_failure "$dir/$name.log"
}

# Operating point settings for the transistor run, tried on 10 ps of its deck
# The first Newton step from all nodes at zero finds the matrix singular at the devices' internal
# nodes, so the solution starts with gmin or source stepping. Whether either gets through without
# a singular matrix on the way depends on the corner (gmin stepping at ff_cold, source stepping at
# tt, neither at ss_hot), so each is tried in turn and the first clean one serves every pass.
# When neither is clean the run starts from uic, with the internal nodes at zero.
op_settings() {
  local name=$1 candidate attempt=0
  [ -n "${op_options:-}" ] && return 0
  for candidate in "noopiter" "noopiter gminsteps=0"; do
    attempt=$((attempt + 1))
    awk -v options="$candidate" '
      /^\.options/ { print ".options method=trap rshunt=1e10 " options; next }
      /^\.tran/ { print $1, $2, "10p", $4, $5; next }
      /^\.control/ { print; print "run"; skip = 1; next }
      /^\.endc/ { skip = 0 }
      !skip { print }' "$dir/$name.sp" > "$dir/op_probe$attempt.sp"
    if (run_ngspice "$dir/op_probe$attempt.sp" "$dir/op_probe$attempt.log") 2> /dev/null; then
      op_options=$candidate
      echo "$op_options" > "$dir/op_settings.txt"
      return 0
    fi
  done
  op_options=uic
  echo "$op_options" > "$dir/op_settings.txt"
}

# longest run a layout can need, from the pause to the last edge it measures
session_stop() {
  case $1 in
    timing) echo 20e-9 ;;
    held) awk -v f="$free_stop" -v p="$period" 'BEGIN { printf "%.6e", f + 0.3e-9 + 16 * p }' ;;
    full) awk -v f="$free_stop" -v p="$period" 'BEGIN { printf "%.6e", f + 0.3e-9 + 125 * p }' ;;
  esac
}

session_control() {
  local name=$1 layout=$2 last=$3
  if [ "$layout" = timing ]; then
    echo "alter @vref_held[pulse] = [ 0 $vdd $early_start $edge $edge $width $period 6 ]"
    echo "run"
    echo "wrdata $dir/$name.dat v(ref) v(div_clk) v(phase0) v(xcore.vctrl) i(vdd)"
    return
  fi
  cat <<EOF
stop when time > $free_stop
run
wrdata $dir/$name.free.dat v(ref) v(div_clk) v(phase0) v(xcore.vctrl)

* free-running frequency and the divider's last edge
* ngspice misplaces a crossing that falls in the step across from=, so counting starts at the second.
meas tran ring_first when v(phase0)=$half rise=2 from=$free_from
meas tran ring_second when v(phase0)=$half rise=3 from=$free_from
meas tran ring_last when v(phase0)=$half rise=last
meas tran divider_last when v(div_clk)=$half rise=last
meas tran reference_edge when v(ref)=$half rise=1
let ring_cycles = floor((ring_last - ring_first) / (ring_second - ring_first) + 0.5)
let ring_hz = ring_cycles / (ring_last - ring_first)
let offset_ppm = (ring_hz / ${target_ghz}e9 - 1) * 1e6
let reference_delay = reference_edge - ($early_start + $edge / 2)
echo "pass_offset_ppm = \$&offset_ppm"
EOF
  if [ "$last" = 0 ]; then
    echo "if abs(offset_ppm) > $tolerance_ppm"
    echo "echo \"pass_rejected = 1\""
    echo "else"
  fi
  # The reference edges lead the divider's by the reference buffer's delay and by the static phase
  # offset that the settling run ended with, so the held cycles start at the loop's own lock point.
  # A pulse's delay is where its rise starts, so its mid-point comes half an edge later.
  cat <<EOF
let divider_period = $ratio / ring_hz
let aligned = divider_last + divider_period * ceil(($free_stop + 0.3n - divider_last) / divider_period)
let held_start = aligned - reference_delay - ($static_offset) - $edge / 2
let enable_at = aligned + 0.3n
EOF
  case $layout in
    held)
      cat <<EOF
let late_start = held_start + 11 * $period + 50p
let run_stop = aligned + 14.6 * $period
alter @vref_held[pulse] = [ 0 $vdd \$&held_start $edge $edge $width $period 11 ]
alter @vref_late[pulse] = [ 0 $vdd \$&late_start $edge $edge $width $period 5 ]
EOF
      ;;
    full)
      cat <<EOF
let late_start = held_start + 3 * $period + 50p
let fast_start = late_start + 60 * $period
let run_stop = fast_start + 60 * $fast_period
alter @vref_held[pulse] = [ 0 $vdd \$&held_start $edge $edge $width $period 3 ]
alter @vref_late[pulse] = [ 0 $vdd \$&late_start $edge $edge $width $period 60 ]
alter @vref_fast[pulse] = [ 0 $vdd \$&fast_start $edge $edge $fast_width $fast_period 61 ]
EOF
      ;;
  esac
  cat <<EOF
alter @vpump_en[pulse] = [ 0 $vdd \$&enable_at 30p 30p 1 2 1 ]
echo "aligned_edge_s = \$&aligned"
echo "run_stop_s = \$&run_stop"
delete all
stop when time > \$&run_stop
resume
wrdata $dir/$name.dat v(ref) v(div_clk) v(phase0) v(xcore.vctrl) i(vdd)
EOF
  [ "$last" = 0 ] && echo "end"
  return 0
}

# Released oscillator: the first pass without its divider and detector, from the same preset,
# with the same kick, step and window
# The ring bench's curve is taken in the hold, where the precharged tail line and window middle
# leave the ring about 0.5 % off its released frequency at the same vctrl. Its deck run by hand at
# the lock point, held and released, read 4.803 and 4.825 GHz at tt and 4.797 and 4.774 at ss_hot.
# The .ic kick also leaves the phase buffers' coupling capacitors off their charge for about 4 ns,
# so a shorter run reads fast.
released_frequency() {
  local lines
  lines=$(core_text | awk '(/^X/ && $NF ~ /^(charge_pump|unity_gain_amp|loop_filter|search_voltage|vco|phase_buffer|tx_buffer)$/) || /^C/' \
    | sed -E 's/ vss( |$)/ 0\1/g')
  {
    echo "* tisane-ring oscillator released, free-running"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $parents"
    echo "Vdd vdd 0 {vdd}"
    codes
    echo "Rpump_en 0 pump_en 1k"
    echo "Rup 0 up 1k"
    echo "Rdn 0 dn 1k"
    echo "$lines"
    echo "* the transmit line, and the divide-by-2's clock gates"
    echo "Ctx_line tx_clk 0 '2f*wire'"
    echo "Cdivider_input divider_in 0 0.5f"
    sed 's/^\.ic v(xcore\./.ic v(/' "$dir/pass1.ic"
    echo ".ic v(ring0)=$vdd v(ring4)=0.3"
    echo ".options method=trap rshunt=1e10 noopiter"
    echo ".tran $transistor_step $free_stop 0 $transistor_step"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $dir/released.dat v(phase0)"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$dir/released.sp"
  run_ngspice "$dir/released.sp" "$dir/released.log"
  ic_failure "$dir/released.log"
  "$measure" frequency "$dir/released.dat" 'v(phase0)' --level "$half" --from "$free_from" --to "$free_stop" \
    > "$dir/released.frequency" || die "released oscillator: the ring does not oscillate (see $dir/released.log)"
  released_ghz=$(value frequency_ghz < "$dir/released.frequency")
}

# Free-running passes: the released oscillator at the curve's lock point places the first, and the
# pass that lands within the tolerance runs on into the held or full run. The ring bench's gain
# corrects the first miss, then the secant through the last two passes.
passes() {
  local layout=$1 start f_ghz f_last v_last slope
  pass_cpu=0
  cpu_now
  start=$cpu
  preset pass1 xcore. 0 "$lock_v" < <(core_text \
    | awk '/^X/ && $NF ~ /^(charge_pump|unity_gain_amp|loop_filter|search_voltage|vco)$/' | sed -E 's/ vss( |$)/ 0\1/g')
  released_frequency
  vctrl=$(awk -v v="$lock_v" -v t="$target_ghz" -v f="$released_ghz" -v k="$kvco_ghz" \
    'BEGIN { printf "%.5f", v + (t - f) / k }')
  cpu_since "$start"
  step_cpu=$elapsed
  for pass in 1 2 3; do
    cpu_now
    start=$cpu
    session "pass$pass" "$vctrl" "$layout" "$((pass == 3))"
    "$measure" frequency "$dir/pass$pass.free.dat" 'v(phase0)' --level "$half" --from "$free_from" \
      > "$dir/pass$pass.frequency" || die "transistor run: the ring does not oscillate (see $dir/pass$pass.log)"
    f_ghz=$(value frequency_ghz < "$dir/pass$pass.frequency")
    off_ppm=$(awk -v f="$f_ghz" -v t="$target_ghz" 'BEGIN { printf "%.1f", (f / t - 1) * 1e6 }')
    [ "$pass" = 1 ] && first_off_ppm=$off_ppm
    if ! grep -q "^pass_rejected = 1" "$dir/pass$pass.log"; then
      cpu_since "$start"
      held_cpu=$elapsed
      break
    fi
    cpu_since "$start"
    pass_cpu=$(awk -v a="$pass_cpu" -v b="$elapsed" 'BEGIN { printf "%.1f", a + b }')
    if [ "$pass" -gt 1 ]; then
      slope=$(awk -v f0="$f_last" -v f1="$f_ghz" -v v0="$v_last" -v v1="$vctrl" -v k="$kvco_ghz" \
        'BEGIN { s = (f1 - f0) / (v1 - v0); print (s > 0.2 * k && s < 5 * k) ? s : k }')
    else
      slope=$kvco_ghz
    fi
    f_last=$f_ghz
    v_last=$vctrl
    vctrl=$(awk -v f="$f_ghz" -v t="$target_ghz" -v v="$vctrl" -v k="$slope" 'BEGIN { printf "%.5f", v + (t - f) / k }')
  done
  run=$dir/pass$pass
  [ -s "$run.dat" ] || die "transistor run: pass $pass wrote no held cycles (see $run.log)"
  aligned=$(awk '$1 == "aligned_edge_s" { print $3 }' "$run.log")
  run_stop=$(awk '$1 == "run_stop_s" { print $3 }' "$run.log")
  [ -n "$aligned" ] && [ -n "$run_stop" ] || die "transistor run: no aligned edge in $run.log"
}

# Held cycles: count, phase error, spur and power in lock, then the correction after the 50 ps step
held_figures() {
  local after_from
  held_from=$(awk -v e="$aligned" -v p="$period" 'BEGIN { printf "%.6e", e + 0.5 * p }')
  held_to=$(awk -v f="$held_from" -v p="$period" 'BEGIN { printf "%.6e", f + 10 * p }')
  "$measure" phase "$run.dat" 'v(ref)' 'v(div_clk)' --level "$half" --from "$held_from" --to "$held_to" \
    > "$run.phase" || die "transistor run: phase measurement failed"
  held_error=$(value phase_error_max_ps < "$run.phase")
  "$measure" frequency "$run.dat" 'v(div_clk)' --level "$half" --from "$held_from" --to "$held_to" \
    > "$run.count" || die "transistor run: divider count failed"
  "$measure" frequency "$run.dat" 'v(phase0)' --level "$half" --from "$held_from" --to "$held_to" \
    > "$run.ring" || die "transistor run: ring frequency failed"
  count=$(awk -v r="$(value period_ps < "$run.ring")" -v d="$(value period_ps < "$run.count")" \
    'BEGIN { printf "%.3f", d / r }')
  "$measure" spur "$run.dat" 'v(xcore.vctrl)' --fref 300e6 --kvco "$(awk -v k="$kvco_ghz" 'BEGIN { print k * 1e9 }')" \
    --from "$held_from" --to "$held_to" > "$run.spur" || die "transistor run: spur measurement failed"
  "$measure" power "$run.dat" 'i(vdd)' --vdd "$vdd" --from "$held_from" --to "$held_to" > "$run.power" \
    || die "transistor run: power measurement failed"

  # correction: after the reference steps late, vctrl must fall and the error must shrink
  # vctrl is read 1.5 ns after an edge, once a cycle before the first late edge and once two
  # cycles after it, at the same point of the cycle.
  after_from=$(awk -v t="$held_to" -v p="$period" 'BEGIN { printf "%.6e", t + 0.1 * p }')
  "$measure" correction "$run.dat" 'v(ref)' 'v(div_clk)' 'v(xcore.vctrl)' --level "$half" --from "$after_from" \
    --period "$period" --settle 1.5e-9 --list > "$dir/step.phase" || die "transistor run: correction measurement failed"
  correction=$(value correction_sign < "$dir/step.phase") || die "transistor run: no correction sign in $dir/step.phase"
}

# The model on the loop bench's own stimulus
# The model takes this band's seven points and the blocks measured again at this corner, with the
# slow path on as in the settling run, and no sampler or logic, since the codes are static here.
measure_blocks() {
  SIGNOFF_DIR=$dir/blocks bash "$ROOT/benches/model_blocks.sh" "$dir/blocks.params" loop "$band" > "$dir/blocks.out" \
    2> "$dir/blocks.err" || die "block measurements failed (see $dir/blocks.err)"
}

# The slow path's gain, as a factor of one at the held vslow, where the ring bench took the curve
slow_gain_at_hold() {
  awk -v held="$vslow_held" '
    $1 == "table" && $2 == "slow_gain" { inside = 1; next }
    inside && $1 == "vslow_v" { next }
    inside && $1 == "end" { inside = 0 }
    inside { n++; v[n] = $1; g[n] = $2 }
    END {
      if (n != 5) exit 1
      for (k = 1; k < n; k++) if (held >= v[k] && held <= v[k + 1]) break
      if (k >= n) exit 1
      at = g[k] + (g[k + 1] - g[k]) * (held - v[k]) / (v[k + 1] - v[k])
      for (k = 1; k <= n; k++) printf "%s %.6f\n", v[k], g[k] / at
    }' "$dir/blocks.params" > "$dir/slow_gain.txt" \
    || die "no slow path gain around vslow = $vslow_held V in $dir/blocks.params"
}

write_model_params() {
  {
    echo "# loop bench model: $corner, band $band only, written by benches/loop.sh"
    echo "corner = $corner"
    echo "vdd_v = $vdd"
    echo "temp_c = $temp_c"
    echo "ratio_default = $ratio"
    echo "# not used by the response runs"
    echo "early_threshold_s = -1.5e-10"
    echo "late_threshold_s = 1.5e-10"
    awk '/^table slow_gain/ { skip = 1 } $1 == "slow_mid_v" { skip_line = 1 }
      !skip && !skip_line { print } skip && $1 == "end" { skip = 0 } { skip_line = 0 }' "$dir/blocks.params"
    echo "slow_mid_v = $vslow_held  # vslow under the hold, from the preset"
    echo
    echo "table slow_gain  # band 4 at mid-window vctrl, one at the held vslow"
    echo "vslow_v f_factor"
    cat "$dir/slow_gain.txt"
    echo "end"
    echo
    echo "table tuning"
    echo "band vctrl_v f_hz"
    awk -F, 'NR > 1 { printf "%d %s %.6e\n", $1, $2, $3 * 1e9 }' "$tuning"
    echo "end"
  } > "$dir/model.params"
}

model_agreement() {
  local cycles

  # frequency step: the settling run, cycle 1 at its first reference edge
  cycles=$((settle_cycles - 1))
  "$measure" phase "$dir/settle.dat" 'v(ref)' 'v(div)' --level "$half" \
    --from "$(awk -v s="$settle_start" -v p="$period" 'BEGIN { printf "%.6e", s - 0.2 * p }')" --list \
    > "$dir/settle.list" || die "settling run: phase list failed"
  # The model starts from the settling run's own state at the state cycle: vctrl, C1 and vslow
  # half a period before that cycle's reference rise, and the phase error of that cycle.
  state_error=$(awk -v k="$state_cycle" '$1 == "edge" && $2 == k { print $4 }' "$dir/settle.list")
  [ -n "$state_error" ] || die "settling run: no phase error at cycle $state_cycle in $dir/settle.list"
  cycles=$((settle_cycles - state_cycle))
  "$model" response "$dir/model.params" --band "$band" --ratio "$ratio" --icp "$icp_code" --cycles "$cycles" \
    --vctrl "$state_vctrl" --vc1 "$state_vc1" --vslow "$state_vslow" --phase-offset-ps "$state_error" \
    --first-cycle "$state_cycle" --frequency-step-ppm 2500 --frequency-step-cycle 42 \
    > "$dir/settle_model.list" 2> "$dir/settle_model.err" || die "model: settling stimulus failed (see $dir/settle_model.err)"
  # Both lists number the same reference cycles, so the step is taken at one cycle in both.
  "$model" agree "$dir/settle.list" "$dir/settle_model.list" --from-cycle "$state_cycle" --offset 0 > "$dir/agree_frequency.out" \
    || die "model: frequency-step agreement failed"

  # phase step: the held cycles on transistors, ten before the late edges
  "$measure" phase "$run.dat" 'v(ref)' 'v(div_clk)' --level "$half" --from "$held_from" --list \
    > "$dir/held.list" || die "transistor run: phase list failed"
  "$model" response "$dir/model.params" --band "$band" --ratio "$ratio" --icp "$icp_code" --in-lock 1 --cycles 15 \
    --vslow "$vslow_held" --phase-step-ps 50 --phase-step-cycle 11 > "$dir/held_model.list" 2> "$dir/held_model.err" \
    || die "model: held stimulus failed (see $dir/held_model.err)"
  # Three cycles before the step make the pre-step mean, so that a slow drift of the held
  # cycles is not taken for the step.
  "$model" agree "$dir/held.list" "$dir/held_model.list" --from-cycle 8 > "$dir/agree_phase.out" \
    || die "model: phase-step agreement failed"
}

# Re-centering after the hand-over, in the model: vctrl's distance from the slow path's balance point
# at the lock point and after 30 us, as a time constant
recenter_time() {
  local balance start left cycles=9000
  balance=$(awk '
    $1 == "table" && $2 == "slow_integrator" { inside = 1; next }
    inside && $1 == "vctrl_v" { next }
    inside && $1 == "end" { inside = 0 }
    inside {
      if (n++ && (last_i < 0) != ($2 < 0)) { printf "%.6f", last_v + (0 - last_i) * ($1 - last_v) / ($2 - last_i); found = 1; exit }
      last_v = $1; last_i = $2
    }
    END { if (!found) exit 1 }' "$dir/model.params") || die "the slow path has no balance point inside the window"
  "$model" response "$dir/model.params" --band "$band" --ratio "$ratio" --icp "$icp_code" --in-lock 1 --cycles "$cycles" \
    --vslow "$settle_vslow" > "$dir/recenter.out" 2> "$dir/recenter.err" || die "model: re-centering run failed (see $dir/recenter.err)"
  start=$(awk -v v="$lock_v" -v b="$balance" 'BEGIN { d = v - b; printf "%.6f", d < 0 ? -d : d }')
  left=$(awk -v v="$(value vctrl_last_v < "$dir/recenter.out")" -v b="$balance" 'BEGIN { d = v - b; printf "%.6f", d < 0 ? -d : d }')
  recenter_tau_us=$(awk -v a="$start" -v b="$left" -v t="$(awk -v n=$cycles -v p="$period" 'BEGIN { print n * p * 1e6 }')" \
    'BEGIN { if (b <= 0 || b >= a) exit 1; printf "%.2f", t / log(a / b) }') \
    || die "model: vctrl does not approach the slow path's balance point (see $dir/recenter.out)"
  recenter_offset_mv=$(awk -v v="$lock_v" -v b="$balance" 'BEGIN { printf "%.1f", 1e3 * (v - b) }')
}

pass_figures() {
  figure band "$band"
  figure icp_code "$icp_code"
  figure lock_vctrl_v "$vctrl"
  figure kvco_lock_ghz_per_v "$kvco_ghz"
  figure free_running_passes "$pass"
  figure free_running_offset_first_ppm "$first_off_ppm"
  figure free_running_offset_ppm "$off_ppm"
}

case ${LOOP_RUN:-two-run} in
  two-run)
    settle_run
    settle_gain
    passes held
    held_figures
    cpu_now
    model_start=$cpu
    model_agreement
    recenter_time
    cpu_since "$model_start"
    model_cpu=$elapsed
    lock_error=$(awk -v a="$settle_error" -v b="$held_error" 'BEGIN {
      a = (a < 0) ? -a : a; b = (b < 0) ? -b : b; printf "%.3f", (a > b) ? a : b }')
    pass_figures
    figure lock_error_settle_ps "$settle_error"
    figure lock_error_transistor_ps "$held_error"
    figure ring_cycles_per_divider_cycle "$count"
    figure step_error_first_ps "$(value step_error_first_ps < "$dir/step.phase")"
    figure step_error_last_ps "$(value step_error_last_ps < "$dir/step.phase")"
    figure ring_cpu_s "$ring_cpu"
    figure step_cpu_s "$step_cpu"
    figure settle_cpu_s "$settle_cpu"
    figure pass_cpu_s "$pass_cpu"
    figure held_cpu_s "$held_cpu"
    figure model_cpu_s "$model_cpu"
    figure agree_phase_step_cycles "$(value agree_cycles < "$dir/agree_phase.out")"
    figure agree_frequency_step_cycles "$(value agree_cycles < "$dir/agree_frequency.out")"
    figure agree_start_cycle "$state_cycle"
    figure agree_start_vctrl_v "$state_vctrl"
    figure agree_start_vc1_v "$state_vc1"
    figure agree_start_vslow_v "$state_vslow"
    figure agree_start_error_ps "$state_error"
    figure agree_pre_step_settle_ps "$(value transistor_pre_step_ps < "$dir/agree_frequency.out")"
    figure agree_pre_step_model_ps "$(value model_pre_step_ps < "$dir/agree_frequency.out")"
    figure settle_icp_ua "$(awk -v i="$settle_icp_a" 'BEGIN { printf "%.2f", i * 1e6 }')"
    figure settle_kvco_ghz_per_v "$(awk -v k="$settle_kvco" 'BEGIN { printf "%.3f", k * 1e-9 }')"
    figure settle_loop_gain_mhz "$(awk -v g="$settle_loop_gain_hz" 'BEGIN { printf "%.2f", g * 1e-6 }')"
    figure model_icp_ua "$(awk -v i="$(value start_icp_a < "$dir/settle_model.list")" 'BEGIN { printf "%.2f", i * 1e6 }')"
    figure model_kvco_ghz_per_v "$(awk -v k="$(value start_kvco_hz_per_v < "$dir/settle_model.list")" 'BEGIN { printf "%.3f", k * 1e-9 }')"
    figure model_loop_gain_mhz "$(awk -v g="$(value start_loop_gain_hz < "$dir/settle_model.list")" 'BEGIN { printf "%.2f", g * 1e-6 }')"
    cpu_since "$bench_start"
    figure cpu_s "$elapsed"
    figure lock_error_ps "$lock_error"
    figure correction_sign "$correction"
    figure spur_dbc "$(value spur_dbc < "$run.spur")"
    figure power_mw "$(value power_mw < "$run.power")"
    figure agree_phase_step_pct "$(value agree_pct < "$dir/agree_phase.out")"
    figure agree_frequency_step_pct "$(value agree_pct < "$dir/agree_frequency.out")"
    figure recenter_offset_mv "$recenter_offset_mv"
    figure recenter_tau_us "$recenter_tau_us"
    ;;
  timing)
    # 20 ns of the whole transistor loop from its preset, pump on from the start
    cpu_now
    timing_start=$cpu
    session timing "$lock_v" timing 1
    cpu_since "$timing_start"
    figure timing_cpu_s "$elapsed"
    figure timing_steps "$(awk '/^Accepted timepoints/ { v = $NF } END { print v }' "$dir/timing.log")"
    ;;
  full)
    passes full
    last10_from=$(awk -v e="$run_stop" -v p="$period" 'BEGIN { printf "%.6e", e - 10.2 * p }')
    "$measure" phase "$run.dat" 'v(ref)' 'v(div_clk)' --level "$half" --from "$last10_from" > "$dir/full.phase" \
      || die "full transistor run: phase measurement failed"
    pass_figures
    figure step_cpu_s "$step_cpu"
    figure full_cpu_s "$held_cpu"
    cpu_since "$bench_start"
    figure cpu_s "$elapsed"
    figure lock_error_full_ps "$(value phase_error_max_ps < "$dir/full.phase")"

    # the model on the whole transistor loop's stimulus: held cycles 1 to 3, late from cycle 4,
    # fast periods after cycle 64; the list starts at the second held edge
    measure_blocks
    slow_gain_at_hold
    write_model_params
    "$measure" phase "$run.dat" 'v(ref)' 'v(div_clk)' --level "$half" \
      --from "$(awk -v e="$aligned" -v p="$period" 'BEGIN { printf "%.6e", e + 0.5 * p }')" --list \
      > "$dir/full.list" || die "full transistor run: phase list failed"
    "$model" response "$dir/model.params" --band "$band" --ratio "$ratio" --icp "$icp_code" --in-lock 1 --cycles 123 \
      --vslow "$vslow_held" --phase-step-ps 50 --phase-step-cycle 4 --frequency-step-ppm 2500 --frequency-step-cycle 64 \
      > "$dir/full_model.list" 2> "$dir/full_model.err" || die "model: full stimulus failed (see $dir/full_model.err)"
    "$model" agree "$dir/full.list" "$dir/full_model.list" --to-cycle 60 > "$dir/agree_phase_full.out" \
      || die "model: phase-step agreement failed"
    "$model" agree "$dir/full.list" "$dir/full_model.list" --from-cycle 50 > "$dir/agree_frequency_full.out" \
      || die "model: frequency-step agreement failed"
    figure agree_phase_step_full_pct "$(value agree_pct < "$dir/agree_phase_full.out")"
    figure agree_frequency_step_full_pct "$(value agree_pct < "$dir/agree_frequency_full.out")"
    ;;
  *)
    die "LOOP_RUN must be two-run, timing or full"
    ;;
esac
