#!/usr/bin/env bash
# Whole-transistor loop runs outside signoff: loop_full.sh CORNER timing|full
set -euo pipefail
corner=${1:?usage: loop_full.sh CORNER timing|full}
mode=${2:?usage: loop_full.sh CORNER timing|full}
ROOT=$(pwd)

dir=$ROOT/build/loop_${mode}_$corner
rm -rf "$dir"
mkdir -p "$dir"
bash "$ROOT/benches/lib/header.sh" "$corner" "$dir/header.sp"
for block in ring_cell phase_buffer div2_tspc counter678 pfd charge_pump unity_gain_amp \
  loop_filter search_voltage bias tune_converter pump_reference recenter lock_sampler; do
  cat "$ROOT/spice/$block.sp"
done > "$dir/netlist.sp"

export SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.sp SIGNOFF_NETLIST=$dir/netlist.sp
export SIGNOFF_VDD SIGNOFF_CORNER=$corner
SIGNOFF_VDD=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub("vdd=", "", $2); print $2 }' "$dir/header.sp")
LOOP_RUN=$mode bash "$ROOT/benches/loop.sh" | tee "$dir/figures.txt"
