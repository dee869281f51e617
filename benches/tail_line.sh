#!/usr/bin/env bash
# Tail line of one corner: its current over the mismatch seeds and in the hold against lock
# tail_line.sh CORNER; TEMP= and VDD= move the corner
set -euo pipefail
corner=${1:?usage: tail_line.sh CORNER}
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/common.sh"
run=$root/build/tail_line_$corner${TEMP:+_t$TEMP}${VDD:+_v$VDD}
rm -rf "$run"
mkdir -p "$run"
bash "$root/benches/lib/header.sh" "$corner" "$run/header.sp"
bash "$root/benches/lib/spiceinit.sh" "$run"
cd "$run"
mismatch_settings header.sp

# One cell's base tail leg on the line reads the current that every tail copies.
leg=$(awk '$1 == "Nleg_base" || $1 == "Rleg_base"' "$root/spice/ring_cell.sp" \
  | sed -e 's/^Nleg_base tail vtail leg_base_s vss/Nleg probe vtail_ring leg_s vss/' -e 's/^Rleg_base leg_base_s vss/Rleg leg_s vss/' \
  -e 's/ *\$.*//')
[ "$(wc -l <<< "$leg")" = 2 ] || die "no base tail leg with its resistor in spice/ring_cell.sp"

# reference and V-to-I over the seeds, vslow swept about mid-window
cat "$root/spice/bias.sp" "$root/spice/recenter.sp" > reference.sp
cat > seeds_tb.sp <<END
* Tail reference and re-centering V-to-I over the mismatch seeds, one base tail leg as the load
.include header.sp
.include reference.sp
Vdd vdd 0 'vdd'
Rpower_down power_down 0 1k
Rvc_hold vc_hold 0 1k
Vctrl vctrl 0 'vdd/2'
Vslow vslow 0 'vdd/2'
Xbias vdd 0 power_down vbn_bias vbp vtail_ring vtail_p vtail_ota bias
Xrecenter vdd 0 vctrl vc_hold vtail_p vtail_ota vtail_ring vslow recenter
Vprobe probe 0 0.2
$(sed 's/ vss / 0 /' <<< "$leg")
.options rshunt=1e12
.control
set wr_vecnames
@RUNS@
quit
.endc
.end
END
python3 "$root/benches/lib/mismatch_draws.py" devices seeds_tb.sp reference.sp \
  --take 'bias:name=^ntail_' --take 'recenter:name=^nvi_' > devices.txt 2> devices.log || die "no device list (see $run/devices.log)"
python3 "$root/benches/lib/mismatch_draws.py" draws devices.txt --sigma "$vt_sigma" --runs "$runs" --seed-base "$seed_base" \
  > draws.csv || die "no mismatch draws"
sweep="dc vslow $(awk -v v="$vdd" 'BEGIN { printf "%.4f %.4f 0.01", v / 2 - 0.01, v / 2 + 0.01 }')"
{
  for seed in $(seq 0 "$runs"); do
    awk -F, -v run="$seed" '$1 == run { print "alter " $3 " delvtrand=" $5 }' draws.csv
    echo "$sweep"
    echo "wrdata $run/seed$seed.txt i(vprobe)"
  done
} > seeds.control
awk '$0 == "@RUNS@" { while ((getline line < "seeds.control") > 0) print line; next } { print }' seeds_tb.sp > seeds.sp
run_ngspice seeds.sp seeds.log

# the line's current at mid-window and the slow path's gain there, against the nominal run
for seed in $(seq 0 "$runs"); do
  awk -v seed="$seed" 'BEGIN { n = 0 } NR > 1 { v[n] = $1; i[n] = -$2; n++ }
    END { if (n != 3) exit 1; printf "%d %.6e %.6e\n", seed, i[1], (i[2] - i[0]) / (v[2] - v[0]) / i[1] }' "seed$seed.txt" \
    || die "seed $seed gave no three-point sweep"
done > seeds.txt
awk 'NR == 1 { nominal = $2; gain = $3; printf "tail_current_ua = %.3f\nslow_gain_per_v = %.3f\n", 1e6 * $2, $3; next }
  { x = $2 / nominal - 1; n++; sum += x; sq += x * x; if (n == 1 || x < low) low = x; if (n == 1 || x > high) high = x }
  END { mean = sum / n
        printf "tail_current_sigma_pct = %.2f\ntail_current_low = %.3f\ntail_current_high = %.3f\nseeds = %d\n", 100 * sqrt((sq - n * mean * mean) / (n - 1)), 1 + low, 1 + high, n }' seeds.txt

# hold against lock: the whole oscillator's operating point, vslow held at mid-window, band 5
cat "$root/spice/bias.sp" "$root/spice/recenter.sp" "$root/spice/tune_converter.sp" "$root/spice/pump_reference.sp" \
  "$root/spice/ring_cell.sp" "$root/spice/ring.sp" > oscillator.sp
{
  grep -v '^\.ends vco' "$root/spice/vco.sp"
  echo "Vprobe probe vss 0.2"
  echo "$leg"
  echo ".ends vco"
} >> oscillator.sp
cat > hold.sp <<END
* Tail line in the hold and in lock, one base tail leg on the filtered line
.include header.sp
.include oscillator.sp
Vdd vdd 0 'vdd'
Rpower_down power_down 0 1k
Vhold vc_hold 0 0
Vprecharge precharge 0 0
Vctrl vctrl 0 'vdd/2'
Vslow vslow 0 'vdd/2'
Vband0 band0 0 'vdd'
Vband1 band1 0 0
Vband2 band2 0 'vdd'
Xvco vdd 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge vco
Rvbn vbn 0 1e9
* The hold with precharge low met a singular matrix at vc_hold_n before gmin stepping without it.
.options rshunt=1e12
.control
op
let lock_current = -i(v.xvco.vprobe)
print lock_current
alter vhold dc=$vdd
op
let hold_current = -i(v.xvco.vprobe)
print hold_current
alter vprecharge dc=$vdd
op
let precharge_current = -i(v.xvco.vprobe)
print precharge_current
quit
.endc
.end
END
run_ngspice hold.sp hold.log
awk '$1 == "lock_current" { lock = $3 } $1 == "hold_current" { hold = $3 } $1 == "precharge_current" { precharge = $3 }
  END { if (lock == "" || hold == "" || precharge == "") exit 1
        printf "hold_against_lock_pct = %+.3f\nprecharge_against_lock_pct = %+.3f\n", 100 * (hold / lock - 1), 100 * (precharge / lock - 1) }' hold.log \
  || die "no tail current in the hold or in lock (see $run/hold.log)"
cpu_now "$run"
printf 'cpu_s = %.1f\n' "$cpu"
