#!/usr/bin/env bash
# Control logic reset test in Icarus: unknown output bits over 200 reference cycles after reset
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

dir=${1:-${SIGNOFF_DIR:-}}
[ -n "$dir" ] || die "no run folder (give one as the first argument or set SIGNOFF_DIR)"
command -v iverilog > /dev/null || die "iverilog is not installed"
command -v vvp > /dev/null || die "vvp is not installed"
shopt -s nullglob
sources=("$ROOT"/rtl/*.sv)
shopt -u nullglob
(( ${#sources[@]} > 0 )) || die "no sources in $ROOT/rtl"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir/logic_reset.vvp" "$dir/logic_reset.out" "$dir/logic_reset.times" "$dir/logic_reset_iverilog.log"

# compile and run
iverilog -g2012 -o "$dir/logic_reset.vvp" -s logic_reset_tb "$ROOT/benches/logic_reset_tb.sv" "${sources[@]}" \
  > "$dir/logic_reset_iverilog.log" 2>&1 || die "iverilog failed (see $dir/logic_reset_iverilog.log)"
vvp -n "$dir/logic_reset.vvp" > "$dir/logic_reset.out" 2>&1 || die "vvp failed (see $dir/logic_reset.out)"

# CPU of both runs, from the shell's child times
times > "$dir/logic_reset.times"
cpu_s=$(awk 'NR == 2 {
  total = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "%.3f", total }' "$dir/logic_reset.times")
[[ "$cpu_s" =~ ^[0-9.]+$ ]] || die "no CPU time in $dir/logic_reset.times"

checks=$(awk '$1 == "checks" { print $2 }' "$dir/logic_reset.out")
unknowns=$(awk '$1 == "unknowns" { print $2 }' "$dir/logic_reset.out")
[[ "$checks" =~ ^[0-9]+$ ]] && (( checks == 400 )) || die "the bench made ${checks:-no} checks instead of 400 (see $dir/logic_reset.out)"
[[ "$unknowns" =~ ^[0-9]+$ ]] || die "no unknown count in $dir/logic_reset.out"
if (( unknowns > 0 )); then
  grep "logic_reset_tb: first unknown" "$dir/logic_reset.out" >&2 || true
fi

figure reset_unknowns "$unknowns"
figure reset_cpu_s "$cpu_s"
