#!/usr/bin/env bash
# Block testbench at one corner: run_block.sh DECK CORNER [NAME=VALUE ...]
# Each NAME=VALUE becomes a .param of the deck. Runs go to build/blocks/DECK_CORNER.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
source "$ROOT/benches/lib/common.sh"
deck=$(realpath "$1")
corner=$2
shift 2
name=$(basename "$deck" .sp)
run=$ROOT/build/blocks/${name}_$corner

prepare_folder "$run"
bash "$ROOT/benches/lib/header.sh" "$corner" "$run/header.sp"
for setting in "$@"; do
  echo ".param $setting" >> "$run/header.sp"
done
bash "$ROOT/benches/lib/kitcells.sh" "$run/kit.sp"
ln -sfn "$ROOT/spice" "$run/spice"
cp "$deck" "$run/$name.sp"

cd "$run"
run_ngspice "$name.sp" "$name.log"
grep -E "^[a-z0-9_]+ = " "$name.log" || true
