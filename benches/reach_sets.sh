#!/usr/bin/env bash
# Reach runs of one corner on another seed set: reach_sets.sh CORNER SET; TEMP= and VDD= move the corner
set -euo pipefail
corner=${1:?usage: reach_sets.sh CORNER SET}
set_number=${2:?usage: reach_sets.sh CORNER SET}
[[ $set_number =~ ^[0-9]+$ ]] || { echo "reach_sets.sh: the seed set must be a whole number, got '$set_number'" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/common.sh"
run=$root/build/reach_sets/$corner${TEMP:+_t$TEMP}${VDD:+_v$VDD}_set$set_number
rm -rf "$run"
mkdir -p "$run"
bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"

# every block of the core, each file once
cat "$root"/spice/*.sp > "$run/netlist.sp"

SIGNOFF_SEED=$set_number SIGNOFF_HEADER=$run/header.sp SIGNOFF_NETLIST=$run/netlist.sp \
  bash "$root/benches/lib/reach_seeds.sh" "$run/reach" > "$run/reach.out" \
  || die "no reach over seed set $set_number (see $run/reach)"
cat "$run/reach.out"
