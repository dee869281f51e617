#!/usr/bin/env bash
# Every analog bench at every corner with the wire loads scaled, outside CI: wire_loads.sh [WIRE]
set -euo pipefail
ROOT=$(pwd)
source "$ROOT/benches/lib/common.sh"

wire=${1:-2}
out=$ROOT/build/wire_$wire
benches="ring phases drift divider model loop"
rm -rf "$out"
mkdir -p "$out"

# one tree a corner
# signoff sim empties a bench's run folder when it starts, so corners run side by side only in
# copies of the sources.
# A bench that stops leaves the corner's later benches running, and the corner then fails.
run_corner() {
  local corner=$1 tree=$out/tree_$1 bench stopped=0
  mkdir -p "$tree"
  git -C "$ROOT" ls-files | tar -C "$ROOT" -cf - -T - | tar -C "$tree" -xf -
  (cd "$tree" && make tools > "$out/tools_$corner.log" 2>&1) || die "tools did not build for $corner"
  for bench in $benches; do
    if ! (cd "$tree" && signoff sim signoff/tisane.toml "$bench" --corner "$corner" --at "wire=$wire") \
      > "$out/${bench}_$corner.txt" 2>&1 && stopped "$out/${bench}_$corner.txt"; then
      echo "$bench at $corner stopped (see $out/${bench}_$corner.txt)" >&2
      stopped=1
    fi
  done
  return $stopped
}

status=0
on_every_corner run_corner || status=1

# rows, met or missed
grep -h '^row ' "$out"/*.txt | sort > "$out/rows.txt" || true
cat "$out/rows.txt"
exit $status
