#!/usr/bin/env bash
# Each block's bench at the crossings of the specification's ranges, outside CI: crossings.sh [CASE ...]
set -euo pipefail
ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

out=$ROOT/build/crossings
benches="ring divider detector phases drift model loop"
parallel=${CROSSINGS_PARALLEL:-4}
cores=${CROSSINGS_CORES:-2}
cases=${*:-ss_cold ff_hot_low ff_passives_high ss_passives_low}
mkdir -p "$out"

# corner and settings of each case
settings() {
  case $1 in
    ss_cold)          echo "--corner ss_hot --at temp=-40" ;;
    ff_hot_low)       echo "--corner ff_cold --at temp=125 --at vdd=0.665" ;;
    ff_passives_high) echo "--corner ff_cold --at rscale=1.2 --at cscale=1.2" ;;
    ss_passives_low)  echo "--corner ss_hot --at rscale=0.8 --at cscale=0.8" ;;
    *) die "unknown crossing $1" ;;
  esac
}

make tools > "$out/tools.log" 2>&1 || die "tools did not build (see $out/tools.log)"

# CROSSINGS_PARALLEL cases at a time, CROSSINGS_CORES cores each
# A case whose benches stop still lets the others run, and the script exits 1 at the end.
run_case() {
  if ! signoff sim signoff/tisane.toml $benches $(settings "$1") -j "$cores" --out "$out/$1" > "$out/$1.txt" 2>&1 \
      && stopped "$out/$1.txt"; then
    echo "crossing $1 stopped (see $out/$1.txt)" >&2
    return 1
  fi
}
status=0
running=0
for name in $cases; do
  settings "$name" > /dev/null
  run_case "$name" &
  running=$((running + 1))
  if (( running == parallel )); then
    wait -n || status=1
    running=$((running - 1))
  fi
done
while (( running > 0 )); do
  wait -n || status=1
  running=$((running - 1))
done

for name in $cases; do grep -H '^row ' "$out/$name.txt" || true; done | sed "s|^$out/||" | sort > "$out/rows.txt"
cat "$out/rows.txt"
exit $status
