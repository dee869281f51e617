#!/usr/bin/env bash
# The phases bench's reach step on further seed sets at tt, ss_hot and ff_cold, outside signoff:
# reach_sets.sh [SET...], by default sets 1, 2 and 3, so run k draws seed k + 1000 * SET;
# REACH_CORNERS picks some corners
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

sets=${*:-1 2 3}
corners=${REACH_CORNERS:-tt ss_hot ff_cold}
out=$ROOT/build/reach_sets
cells=$(awk '/^cells = \[/ { keep = 1; next } keep && /^\]/ { exit } keep' "$ROOT/signoff/tisane.toml" | tr -d '",' | xargs)
[ -n "$cells" ] || die "no library cells in signoff/tisane.toml"
[ -x "$ROOT/build/bin/tisane-measure" ] || die "build/bin/tisane-measure is missing (make tools)"
for set in $sets; do
  [[ $set =~ ^[0-9]+$ ]] || die "a seed set must be a whole number, not '$set'"
done

# reach_one SET CORNER
reach_one() {
  local dir=$out/set$1_$2
  rm -rf "$dir"
  mkdir -p "$dir"
  bash "$ROOT/benches/lib/header.sh" "$2" "$dir/header.sp"
  for cell in $cells; do cat "$ROOT/spice/$cell.sp"; done > "$dir/netlist.sp"
  bash "$ROOT/benches/lib/spiceinit.sh" "$dir"
  SIGNOFF_SEED=$1 SIGNOFF_HEADER=$dir/header.sp SIGNOFF_NETLIST=$dir/netlist.sp \
    bash "$ROOT/benches/lib/reach_seeds.sh" "$dir/reach" > "$dir/reach.out" 2> "$dir/errors.txt"
}

# REACH_JOBS runs at a time (two by default), each on one thread.
jobs_at_once=${REACH_JOBS:-2}
[[ $jobs_at_once =~ ^[12]$ ]] || die "REACH_JOBS must be 1 or 2, not '$jobs_at_once'"
jobs_list=()
for set in $sets; do
  for corner in $corners; do jobs_list+=("$set $corner"); done
done
status=0
running=()
for job in "${jobs_list[@]}"; do
  if (( ${#running[@]} >= jobs_at_once )); then
    wait "${running[0]}" || true
    running=("${running[@]:1}")
  fi
  reach_one $job &
  running+=($!)
done
for pid in "${running[@]}"; do wait "$pid" || true; done

# table
printf '%-4s %-8s %-16s %-16s %-12s %-10s %s\n' set corner "margin 3.6 (%)" "margin 4.8 (%)" "margin (%)" search_v cpu_s
for job in "${jobs_list[@]}"; do
  read -r set corner <<< "$job"
  dir=$out/set${set}_$corner
  if margin=$(value reach_margin_pct < "$dir/reach.out" 2> /dev/null); then
    printf '%-4s %-8s %-16s %-16s %-12s %-10s %s\n' "$set" "$corner" \
      "$(value reach_margin_low_pct < "$dir/reach.out")" "$(value reach_margin_high_pct < "$dir/reach.out")" \
      "$margin" "$(value reach_search_v < "$dir/reach.out")" "$(value reach_cpu_s < "$dir/reach.out")"
  else
    printf '%-4s %-8s stopped: %s\n' "$set" "$corner" "$(tail -1 "$dir/errors.txt" 2> /dev/null || echo "no output")"
    status=1
  fi
done
exit $status
