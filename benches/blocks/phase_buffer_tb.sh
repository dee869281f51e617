#!/usr/bin/env bash
# Phase buffer bench: phase_buffer_tb.sh CORNER FREQ_HZ [VCM] [AMP] [RUNDIR]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=$1
freq=$2
vcm=${3:-0.4}
amp=${4:-0.15}
run=${5:-/tmp/phase_buffer_tb_${corner}_${freq}}

mkdir -p "$run"
bash "$root/benches/lib/spiceinit.sh" "$run"
bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
[ -f "$run/kitcells.sp" ] || bash "$root/benches/lib/kitcells.sh" "$run/kitcells.sp"
ln -sfn "$root/spice" "$run/spice"

# Thirty cycles: the coupling settles in about ten.
cat >> "$run/header.sp" <<END
.param freq=$freq
.param vcm=$vcm
.param amp=$amp
.param ncyc=30
END

cp "$root/benches/blocks/phase_buffer_tb.sp" "$run/phase_buffer_tb.sp"
cd "$run"
ngspice -b phase_buffer_tb.sp > phase_buffer_tb.log 2>&1
if grep -qiE "timestep too small|aborted|fatal|^error" phase_buffer_tb.log; then
  echo "phase_buffer_tb: simulation failed, see $run/phase_buffer_tb.log" >&2
  exit 1
fi
grep -E "^[a-z0-9_]+ = " phase_buffer_tb.log
