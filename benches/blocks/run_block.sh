#!/usr/bin/env bash
# Block bench at one corner: run_block.sh DECK CORNER RUNDIR
set -euo pipefail
deck=$(realpath "$1")
corner=$2
run=$3
repo=$(cd "$(dirname "$0")/../.." && pwd)

mkdir -p "$run"
bash "$repo/benches/lib/spiceinit.sh" "$run"
bash "$repo/benches/lib/header.sh" "$corner" "$run/header.sp"
# The parasitic kit netlist slows these benches by 30 times, so a run folder may carry its own kit.sp.
[ -f "$run/kit.sp" ] || bash "$repo/benches/lib/kitcells.sh" "$run/kit.sp"
ln -sfn "$repo/spice" "$run/spice"

cd "$run"
ngspice -b "$deck" > "$(basename "$deck" .sp)_$corner.log" 2>&1
if grep -q -i -E "timestep too small|aborted" "$(basename "$deck" .sp)_$corner.log"; then
  echo "run_block.sh: simulation aborted, see $run" >&2
  exit 1
fi
