#!/usr/bin/env bash
# Model bench: the blocks the loop model takes, measured at the corner, then the model
set -euo pipefail

ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
model=$ROOT/build/bin/tisane-model
[ -x "$model" ] || die "build/bin/tisane-model is missing (make tools)"
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)

# one corner's setting from the header
setting() {
  sed -n -E "s/^\\.$1 *=? *([-0-9.eE+]+).*/\\1/p; s/^\\.param $1 *= *([-0-9.eE+]+).*/\\1/p" "$header" | head -1
}
vdd=$(setting vdd)
temp=$(setting temp)
[ -n "$vdd" ] && [ -n "$temp" ] || die "no vdd or temperature in $header"

# sub-bench NAME SCRIPT: its own folder, its figures kept in NAME.out
sub_bench() {
  local name=$1 script=$2
  SIGNOFF_DIR=$dir/$name bash "$ROOT/benches/$script" > "$dir/$name.out" 2> "$dir/$name.err" \
    || die "$script failed (see $dir/$name.err)"
}

# tuning curves
# Five points a band over the window are enough for a smooth local slope, and the runs are short
# and without taps, because the model needs frequency and not the tap placement that the ring
# bench checks. Bands 0 and 1 run longer so that three periods fit at ss_hot.
tuning() {
  RING_POINTS=5 RING_STOP=1.55e-9 RING_STOP_LOW=2.0e-9 RING_FROM=0.4e-9 RING_TAPS=0 RING_PUSHING=0 sub_bench ring ring.sh
  [ -s "$dir/ring/tuning.csv" ] || die "no tuning table from the ring runs"
  side_by_side 2 kvco_seeds blocks
}

# Kvco over the seeds, on the tuning curves
kvco_seeds() {
  SIGNOFF_DIR=$dir/kvco_seeds bash "$ROOT/benches/model_kvco_seeds.sh" "$dir/ring/tuning.csv" "$dir/kvco_seeds.params" \
    > "$dir/kvco_seeds.out" 2> "$dir/kvco_seeds.err" || die "Kvco over the seeds failed (see $dir/kvco_seeds.err)"
}

# pump, filter, detector, divider, leakage and slow path
blocks() {
  SIGNOFF_DIR=$dir/blocks bash "$ROOT/benches/model_blocks.sh" "$dir/blocks.params" "$dir/ring/tuning.csv" > "$dir/blocks.out" \
    2> "$dir/blocks.err" || die "block measurements failed (see $dir/blocks.err)"
}

# the curves and what needs them, the ring's phase noise and the lock sampler, side by side
side_by_side 3 tuning "sub_bench noise noise.sh" "sub_bench sampler lock_sampler.sh" \
  || die "a block measurement failed (see the .err files in $dir)"
[ -s "$dir/noise/phase_noise_estimate.csv" ] || die "no phase noise table from the noise runs"

# parameter file
early=$(value early_threshold_ps < "$dir/sampler.out") || die "no early threshold in $dir/sampler.out"
late=$(value late_threshold_ps < "$dir/sampler.out") || die "no late threshold in $dir/sampler.out"
pole=$(value tune_pole_mhz < "$dir/ring.out") || die "no tune_pole_mhz in $dir/ring.out"
carrier=$(value f_osc_ghz < "$dir/noise.out") || die "no oscillator frequency in $dir/noise.out"
params=$dir/model.params
{
  echo "# tisane loop model parameters: ${SIGNOFF_CORNER:-corner of $header}, written by benches/model.sh"
  echo "corner = ${SIGNOFF_CORNER:-unnamed}"
  echo "vdd_v = $vdd"
  echo "temp_c = $temp"
  echo "ratio_default = 16"
  echo "gain_design_hz = 6.048e7  # Icp R Kvco / N at the design point: 70 uA, 4.8 kohm, 2.88 GHz/V, N = 16"
  awk -v f="$pole" 'BEGIN { printf "tune_pole_hz = %.4e  # from the ring bench\n", f * 1e6 }'
  awk -v e="$early" -v l="$late" 'BEGIN { printf "early_threshold_s = %.4e\nlate_threshold_s = %.4e\n", e * 1e-12, l * 1e-12 }'
  awk -v f="$carrier" 'BEGIN { printf "noise_carrier_hz = %.6e\n", f * 1e9 }'
  cat "$dir/blocks.params"
  echo
  echo "table tuning"
  echo "band vctrl_v f_hz"
  awk -F, 'NR > 1 { printf "%d %s %.6e\n", $1, $2, $3 * 1e9 }' "$dir/ring/tuning.csv"
  echo "end"
  echo
  cat "$dir/kvco_seeds.params"
  echo
  echo "table ring_noise"
  echo "offset_hz total_dbc thermal_dbc flicker_dbc tail_dbc bias_dbc"
  awk -F, 'NR > 1 { print $1, $2, $3, $4, $5, $6 }' "$dir/noise/phase_noise_estimate.csv"
  echo "end"
} > "$params"

# the model
"$model" figures "$params" --noise-table "$dir/noise_by_source.csv" > "$dir/figures.out" 2> "$dir/figures.err" \
  || die "the loop model failed (see $dir/figures.err)"
cat "$dir/figures.out"
for name in pn_1m_dbc f_osc_ghz f_reached_ghz; do
  number=$(value "$name" < "$dir/noise.out") || die "no $name in $dir/noise.out"
  case $name in f_reached_ghz) figure "$name" "$number" ;; *) figure "ring_$name" "$number" ;; esac
done
sigma=$(awk '$1 == "#" && $2 == "mismatch_sigma_pct" { print $4; found = 1; exit } END { exit !found }' "$dir/blocks.params") \
  || die "no pump mismatch sigma in $dir/blocks.params"
figure pump_mismatch_sigma_pct "$sigma"

# CPU of every run this bench started
times > "$dir/times.txt"
cpu=$(awk '{ for (k = 1; k <= 2; k++) { split($k, part, "m"); sum += part[1] * 60 + part[2] } }
  END { if (NR != 2) exit 1; printf "%.1f", sum }' "$dir/times.txt") || die "cannot read $dir/times.txt"
figure cpu_s "$cpu"
