#!/usr/bin/env bash
# Divider bench: div_tb.sh CORNER FREQ_HZ FCOUNT_HZ RATIO_CODE [RUNDIR]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=$1
freq=$2
fcount=$3
ratio=$4
run=${5:-/tmp/div_tb_${corner}_${ratio}}

mkdir -p "$run"
bash "$root/benches/lib/spiceinit.sh" "$run"
bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
[ -f "$run/kitcells.sp" ] || bash "$root/benches/lib/kitcells.sh" "$run/kitcells.sp"
ln -sfn "$root/spice" "$run/spice"

# Nine output periods of the chain and of the lone counter, plus settling.
tstop=$(python3 -c "n=(6,7,8)[min($ratio,2)]; print(max(9*2*n/$freq, 9*n/$fcount) + 0.5e-9)")
cat >> "$run/header.sp" <<END
.param freq=$freq
.param fcount=$fcount
.param ratio_code=$ratio
.param tstop=$tstop
END

cp "$root/benches/blocks/div_tb.sp" "$run/div_tb.sp"
cd "$run"
ngspice -b div_tb.sp > div_tb.log 2>&1
if grep -qiE "timestep too small|aborted|fatal|^error" div_tb.log; then
  echo "div_tb: simulation aborted, see $run/div_tb.log" >&2
  exit 1
fi
grep -E "^[a-z0-9_]+ = " div_tb.log
