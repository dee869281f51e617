#!/usr/bin/env bash
# Block measurements for the loop model at the header's corner: model_blocks.sh OUTFILE TUNING_CSV|loop
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

[ $# -ge 2 ] || die "usage: model_blocks.sh OUTFILE TUNING_CSV | OUTFILE loop BAND"

# The loop bench's model run reads the pump table, the leakage and hold path, the reset pulse, the
# divider delay and the slow path, so "loop" skips only the pump's seeds and noise.
if [ "$2" = loop ]; then
  full=0
  seed_band=${3:-}
  [[ $seed_band =~ ^[0-7]$ ]] || die "loop needs the band, 0 to 7, got '$seed_band'"
else
  full=1
  tuning=$(realpath "$2")
  [ -s "$tuning" ] || die "no tuning table $2"
fi
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
[ -n "${SIGNOFF_DIR:-}" ] || die "SIGNOFF_DIR is not set"
[ -r "$header" ] || die "no header $header"
[ -r "$netlist" ] || die "no netlist $netlist"
header=$(realpath "$header")
netlist=$(realpath "$netlist")
out=$(realpath -m "$1")
rm -f "$out"
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
dir=$SIGNOFF_DIR/model_blocks
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir"/*.sp "$dir"/*.log "$dir"/*.txt "$dir"/*.edges
cd "$dir"

# corner values
param() {
  sed -n -E "s/^\.param +$1 *= *([0-9.eE+-]+).*/\1/p" "$header" | head -1
}
vdd=$(param vdd)
rscale=$(param rscale)
cscale=$(param cscale)
vt_sigma=$(param vt_sigma)
runs=$(param mismatch_runs)
for name in vdd rscale cscale vt_sigma mismatch_runs; do
  [ -n "$(param $name)" ] || die "$header has no .param $name"
done
[[ $runs =~ ^[0-9]+$ ]] && (( runs >= 2 )) || die "mismatch_runs must be a whole number of at least 2, got '$runs'"
seed_base=${SIGNOFF_SEED:-0}
[[ $seed_base =~ ^[0-9]+$ ]] || die "SIGNOFF_SEED must be a whole number, got '$seed_base'"
low=0.2
high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.2 }')
mid=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
half=$mid
# window points: 8 intervals for the tables, 32 for the leakage's worst
step8=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.9g", (b - a) / 8 }')
step32=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.9g", (b - a) / 32 }')

# blocks
for cell in ref_input pfd charge_pump pump_reference unity_gain_amp loop_filter search_voltage bias recenter tune_converter \
            phase_buffer div2_tspc counter678 ring_cell; do
  grep -qiE "^\.subckt +$cell " "$netlist" || die "$netlist has no subcircuit $cell"
done
extra=""
for parent in ring vco; do
  if ! grep -qiE "^\.subckt +$parent " "$netlist"; then
    extra+=".include $ROOT/spice/$parent.sp"$'\n'
  fi
done
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kit.sp"
bash "$ROOT/benches/lib/ring_load.sh" "$dir/kit.sp" "$dir/ring_load.sp" lumped

# passives from the netlist, times the corner's scale
passive() {
  python3 - "$netlist" "$1" "$2" "$rscale" "$cscale" <<'PY'
import re
import sys

path, block, element, rscale, cscale = sys.argv[1:6]
scales = {"rscale": float(rscale), "cscale": float(cscale)}
suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
inside = False
for line in open(path):
    words = line.split()
    if not words:
        continue
    if words[0].lower() == ".subckt":
        inside = words[1].lower() == block
    elif words[0].lower() == ".ends":
        inside = False
    elif inside and words[0].lower() == element.lower():
        found = re.fullmatch(r"'?([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?\*(rscale|cscale)'?", words[3].lower())
        if not found:
            sys.exit(f"model_blocks.sh: {element} in {block} has an unexpected value {words[3]}")
        number, suffix, scale = found.groups()
        print(f"{float(number) * suffixes.get(suffix, 1.0) * scales[scale]:.6g}")
        break
else:
    sys.exit(f"model_blocks.sh: no {element} in {block}")
PY
}
r_ohm=$(passive loop_filter R1) || die "no filter resistor"
c1_f=$(passive loop_filter C1) || die "no C1"
c2_f=$(passive loop_filter C2) || die "no C2"
slow_c_f=$(passive recenter Cslow) || die "no Cslow"

# deck TEMPLATE NAME RUNS_FILE writes NAME.sp
deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@KIT@|$dir/kit.sp|" \
      -e "s|@LOAD@|$dir/ring_load.sp|" -e "s|@MID@|$mid|g" -e "s|@SLOW@|${slow_mid_v:-}|g" \
      -e "s|@SWING@|${swing:-}|g" "$ROOT/benches/$1" \
    | awk -v extra="$extra" -v runs="$3" '
        $0 == "@EXTRA@" { printf "%s", extra; next }
        $0 == "@RUNS@" { while ((getline line < runs) > 0) print line; next }
        { print }' > "$2.sp"
  if grep -q '@[A-Z]*@' "$2.sp"; then
    die "$2.sp has an unfilled field"
  fi
}

# simulate DECK LOG: ngspice goes on after an operating point that failed to converge and
# prints the vectors it had, so that is caught here as well
# ngspice's notes go to stderr and can land inside a result line, so the two are kept apart and
# both are read for errors.
simulate() {
  ngspice -b "$1" > "$2" 2> "$2.err" || die "ngspice failed on $1 (see $2 and $2.err)"
  if grep -E -q -i "simulation\(s\) aborted|timestep too small|interrupted due to error|^error|singular matrix|no such command|measure .* failed|DC solution failed|could not be simulated" \
      "$2" "$2.err"; then
    die "ngspice reported an error on $1 (see $2 and $2.err)"
  fi
}

# result LOG NAME: value of a "result NAME VALUE" line
result() {
  awk -v name="$2" '$1 == "result" && $2 == name && NF == 3 && $3 ~ /^[-+0-9.eE]+$/ { print $3; found++ }
    END { if (found != 1) exit 1 }' "$1" || die "no single numeric result $2 in $1"
}

# vctrl and its neighbours
# Search state first (vc_hold high, nothing forced), then the search source's resistance, the C1
# switch's resistance with vctrl and C1's top moved together (R1 carries nothing), the slow
# integrator's range with vslow free, and the leakage and integrator current with vslow forced
# at its preset. Each operating point skips the first plain Newton attempt (noopiter), which
# from the previous state's solution diverged at ff_cold and left every node NaN.
cat > vctrl.control <<END
set numdgt=10
option noopiter
op
let search = v(vsearch)
let slow_mid = v(vslow)
echo "result search_v \$&search"
echo "result slow_mid_v \$&slow_mid"
let search_low = search - 0.005
let search_high = search + 0.005
set search = "\$&search"
set search_low = "\$&search_low"
set search_high = "\$&search_high"
set slow_mid = "\$&slow_mid"

alter rsearch_force = 1m
alter vsearch_force dc = \$search_low
op
let current = i(vsearch_force)
echo "result source_low \$&current"
alter vsearch_force dc = \$search_high
op
let current = i(vsearch_force)
echo "result source_high \$&current"

alter vsearch_force dc = \$search
alter rctrl_force = 1m
alter rc1_force = 1m
alter vctrl_force dc = \$search_low
alter vc1_force dc = \$search_low
op
let current = i(vc1_force)
echo "result switch_low \$&current"
alter vctrl_force dc = \$search_high
alter vc1_force dc = \$search_high
op
let current = i(vc1_force)
echo "result switch_high \$&current"

alter rsearch_force = 1T
alter rc1_force = 1T
alter vhold dc = 0
alter vctrl_force dc = $low
op
let slow = v(vslow)
echo "result slow_at_low \$&slow"
alter vctrl_force dc = $high
op
let slow = v(vslow)
echo "result slow_at_high \$&slow"

alter rslow_force = 1m
alter vslow_force dc = \$slow_mid
dc vctrl_force $low $high $step32
let leak = i(vctrl_force)
let slow_current = i(vslow_force)
wrdata $dir/vctrl_sweep.txt leak slow_current
rusage
END
deck model_vctrl_tb.sp vctrl vctrl.control
simulate vctrl.sp vctrl.log
search_v=$(result vctrl.log search_v)
slow_mid_v=$(result vctrl.log slow_mid_v)
source_low=$(result vctrl.log source_low)
source_high=$(result vctrl.log source_high)
switch_low=$(result vctrl.log switch_low)
switch_high=$(result vctrl.log switch_high)
slow_at_low=$(result vctrl.log slow_at_low)
slow_at_high=$(result vctrl.log slow_at_high)
hold_ohm=$(awk -v s0="$source_low" -v s1="$source_high" -v w0="$switch_low" -v w1="$switch_high" \
  'BEGIN { if (s1 >= s0 || w1 >= w0) exit 1; printf "%.6g", -0.01 / (s1 - s0) - 0.01 / (w1 - w0) }') \
  || die "the hold path does not carry a current that falls with its voltage (see vctrl.log)"
slow_low_v=$(awk -v a="$slow_at_low" -v b="$slow_at_high" 'BEGIN { printf "%.6g", (a < b ? a : b) }')
slow_high_v=$(awk -v a="$slow_at_low" -v b="$slow_at_high" 'BEGIN { printf "%.6g", (a < b ? b : a) }')

# oscillator against vslow
# The tail line's filter settles in hundreds of ns, so each point starts from its own operating
# point at the new vslow and only the kick and the ring's start-up fall inside the run. The run
# holds three whole periods after 0.5 ns down to 3 GHz.
slow_points=$(awk -v m="$slow_mid_v" 'BEGIN { for (k = -2; k <= 2; k++) printf "%.4f ", m + 0.05 * k }')
slow_stop=1.5e-9
{
  echo "set numdgt=10"
  k=0
  for vslow in $slow_points; do
    echo "alter vslow dc=$vslow"
    echo "tran 3p $slow_stop"
    echo "let ring_diff = v(ph0) - v(ph4)"
    echo "wrdata $dir/slow$k.txt ring_diff"
    k=$((k + 1))
  done
  echo "rusage"
} > slow.control
deck model_slow_tb.sp slow slow.control
simulate slow.sp slow.log
: > slow_gain.txt
k=0
for vslow in $slow_points; do
  f=$("$measure" frequency "slow$k.txt" ring_diff --level 0 --from 0.5e-9 --to "$slow_stop" | value frequency_ghz) \
    || die "band 4 does not oscillate at vslow = $vslow V (see $dir/slow$k.txt)"
  echo "$vslow $f" >> slow_gain.txt
  k=$((k + 1))
done
swing=$(awk 'NR > 1 && $1 >= 0.5e-9 { if (!n++) { top = $2; bottom = $2 } if ($2 > top) top = $2; if ($2 < bottom) bottom = $2 }
  END { if (n < 100) exit 1; printf "%.4f", (top - bottom) / 2 }' slow2.txt) || die "too few samples in slow2.txt"

# divider latency
# The counter starts three of its clocks before its output rises, so div_clk rises near 1.2 ns
# and again 16 input cycles later. The later edge is taken, after the phase buffer's coupling
# has settled.
divider_stop=$(awk 'BEGIN { t = 1 / 4.8e9; printf "%.4e", (5.75 + 16.5) * t + 0.2e-9 }')
# A run that stops on a too-small time step is run once more at half the step.
for step in 3p 1.5p; do
  cat > divider.control <<END
set numdgt=10
tran $step $divider_stop 0 $step uic
let drive = v(inp) - v(inn)
wrdata $dir/divider.txt drive divider_in half div_clk
rusage
END
  deck model_divider_tb.sp divider divider.control
  if (simulate divider.sp divider.log 2> divider.err); then
    break
  elif [ $step = 1.5p ] || ! grep -q -i "timestep too small" divider.log; then
    die "$(cat divider.err)"
  fi
done
"$measure" edges divider.txt drive --level 0 > drive.edges || die "no drive edges in divider.txt"
for signal in divider_in half div_clk; do
  "$measure" edges divider.txt $signal --level "$half" > $signal.edges || die "no $signal edges in divider.txt"
done
divider_delay_s=$(python3 - drive.edges divider_in.edges half.edges div_clk.edges <<'PY'
import sys

def edges(path):
    return [float(line.split()[2]) * 1e-9 for line in open(path) if line.startswith("edge ")]

# Each stage's edge is traced back to the latest edge of the stage before it.
drive, buffered, halved, output = (edges(path) for path in sys.argv[1:5])
if len(output) != 2:
    sys.exit(f"model_blocks.sh: div_clk rose {len(output)} times, not twice")
time = output[-1]
for earlier in (halved, buffered, drive):
    before = [t for t in earlier if t < time]
    if not before:
        sys.exit("model_blocks.sh: a divider stage has no edge before its output")
    time = before[-1]
delay = output[-1] - time
if not 0 < delay < 4 / 4.8e9:
    sys.exit(f"model_blocks.sh: divider delay {delay:.4g} s is out of range")
print(f"{delay:.6g}")
PY
) || die "no divider delay from divider.txt"

# pump: currents over the window, then noise and the mismatch seeds
# The pump's reference copies the oscillator's tail current, so its output and vctrl are one node.
# It copies the cell's unswitched legs only, so one band serves for all: the band nearest 4.8 GHz
# at mid-window, from the tuning table, or the loop bench's own band.
# Each seed gives every transistor of the pump, its follower and the oscillator's bias and pump
# reference its own delvtrand, a Gaussian of vt_sigma over the root of its fin count from a generator seeded
# with the seed and the device's path. Seed k is k + 1000 SIGNOFF_SEED, as in the phases bench.
# The tail reference, tune converter and ring legs are left out, because what they move the ring
# follows as well.
if (( full )); then
  seed_band=$(python3 - "$tuning" "$mid" <<'PY'
import csv
import sys

path, middle = sys.argv[1], float(sys.argv[2])
curves = {}
for row in csv.DictReader(open(path)):
    curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
best = None
for band, points in sorted(curves.items()):
    points.sort()
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= middle <= v1:
            f = f0 + (f1 - f0) * (middle - v0) / (v1 - v0)
            if best is None or abs(f - 4.8) < best[0]:
                best = (abs(f - 4.8), band)
if best is None:
    sys.exit("model_blocks.sh: the tuning table does not span mid-window")
print(best[1])
PY
  ) || die "no band for the pump's seeds from $tuning"
fi
# seed_ops NAME UP DN CURRENT: each seed's operating point with the switches at UP and DN
seed_ops() {
  local run seed
  for run in $(seq 1 "$runs"); do
    seed=$(awk -F, -v run="$run" '$1 == run { print $2; exit }' draws.csv)
    awk -F, -v run="$run" '$1 == run { print "alter " $3 " delvtrand=" $5 }' draws.csv
    echo "alter vup dc=$2"
    echo "alter vdn dc=$3"
    echo "op"
    echo "let current = $4(vout)"
    echo "echo \"result $1$seed \$&current\""
  done
}
# starts_from DECK NODESET
starts_from() {
  awk -v nodeset="$dir/$2" '!done && $1 == ".control" { print ".include " nodeset; done = 1 } { print }' "$1" > seeded.sp \
    && mv seeded.sp "$1"
}
levels() {
  awk -v b="$1" -v v="$vdd" 'BEGIN { printf "alter vband0 dc=%s\nalter vband1 dc=%s\nalter vband2 dc=%s\n",
    (b % 2) * v, int(b / 2) % 2 * v, int(b / 4) * v }'
}
: > pump.control
deck model_pump_tb.sp pump pump.control
# The parents that the deck includes after the header and the netlist define the oscillator.
mapfile -t parents < <(awk 'tolower($1) == ".include" { print $2 }' pump.sp | tail -n +3)
python3 "$ROOT/benches/lib/mismatch_draws.py" devices pump.sp "$netlist" "${parents[@]}" \
  --take charge_pump --take unity_gain_amp --take pump_reference --take 'bias:name=^(?!ntail_)' \
  > devices.txt 2> devices.log || die "no mismatch list for the pump: $(cat devices.log)"
[ "$(awk '{ print $1 }' devices.txt | cut -d. -f2,3 | sed -E 's/\.n[a-z0-9_]*$//' | sort -u | tr '\n' ' ')" \
  = "xfollow xpump xvco.xbias xvco.xpump_reference " ] \
  || die "the mismatch list does not cover the pump, follower, bias and pump reference (see devices.txt)"
python3 "$ROOT/benches/lib/mismatch_draws.py" draws devices.txt --sigma "$vt_sigma" --runs "$runs" \
  --seed-base "$seed_base" > draws.csv || die "no mismatch draws for the pump"
{
  echo "set numdgt=10"
  for band in $seed_band; do
    levels $band
    echo "alter vup dc=$vdd"
    echo "alter vdn dc=0"
    echo "dc vout $low $high $step8"
    echo "let up_current = i(vout)"
    echo "wrdata $dir/pump_up$band.txt up_current"
    echo "alter vup dc=0"
    echo "alter vdn dc=$vdd"
    echo "dc vout $low $high $step8"
    echo "let dn_current = -i(vout)"
    echo "wrdata $dir/pump_dn$band.txt dn_current"
  done
  if (( full )); then
    levels "$seed_band"
    echo "alter vout dc=$mid"
    while read -r side up dn; do
      echo "alter vup dc=$up"
      echo "alter vdn dc=$dn"
      echo "noise v(sense) vnoise_in dec 5 10k 1g"
      echo "setplot previous"
      echo "wrdata $dir/noise_$side.txt onoise_spectrum"
    done <<< "up $vdd 0"$'\n'"dn 0 $vdd"
    seed_ops up "$vdd" 0 i
  fi
  echo "rusage"
} > pump.control
deck model_pump_tb.sp pump pump.control

# Each seed starts from the nominal solution with the same switch on, because at ff_cold one
# seed's operating point does not converge from zero even with gmin or source stepping. The up
# and dn states differ by a whole supply on the switches' nodes, and at ss, -40 C and 0.665 V a
# seed's dn state started from the up state's solution failed every stepping with every node
# NaN, so the dn states have a deck of their own.
if (( full )); then
  {
    levels "$seed_band"
    echo "alter vout dc=$mid"
    echo "alter vup dc=$vdd"
    echo "alter vdn dc=0"
    echo "op"
    echo "print all > $dir/pump_up_op.txt"
    echo "alter vup dc=0"
    echo "alter vdn dc=$vdd"
    echo "op"
    echo "print all > $dir/pump_down_op.txt"
  } > pump_op.control
  deck model_pump_tb.sp pump_op pump_op.control
  simulate pump_op.sp pump_op.log
  {
    levels "$seed_band"
    echo "alter vout dc=$mid"
    seed_ops dn 0 "$vdd" -i
    echo "rusage"
  } > pump_down.control
  deck model_pump_tb.sp pump_down pump_down.control
  for state in up down; do
    awk '$2 == "=" && $1 ~ /^[a-z0-9_.]+$/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' pump_${state}_op.txt \
      > pump_$state.nodeset
    [ -s pump_$state.nodeset ] || die "no nominal operating point in pump_${state}_op.txt"
  done
  starts_from pump.sp pump_up.nodeset
  starts_from pump_down.sp pump_down.nodeset
  simulate pump_down.sp pump_down.log
fi
simulate pump.sp pump.log
: > pump_seeds.txt
if (( full )); then
  while read -r seed; do
    up=$(result pump.log up$seed)
    dn=$(result pump_down.log dn$seed)
    echo "$seed $up $dn" >> pump_seeds.txt
  done < <(awk -F, 'NR > 1 { print $2 }' draws.csv | uniq)
fi

# reset pulse
# Two cycles, each measured from the later rising edge of up and dn to the earlier falling one.
# The run ends 270 ps after the second clock edge, well past the input stages' delay and the
# pulse at ss_hot.
cat > pfd.control <<END
set numdgt=10
tran 2p 4.0n 0 2p
let up_rise = v(up)
let dn_rise = v(dn)
let up_fall = -v(up)
let dn_fall = -v(dn)
wrdata $dir/pfd.txt up_rise dn_rise up_fall dn_fall
rusage
END
deck model_pfd_tb.sp pfd pfd.control
simulate pfd.sp pfd.log
for signal in up_rise dn_rise; do
  "$measure" edges pfd.txt $signal --level "$half" --from 0.3e-9 > $signal.edges || die "no $signal edges in pfd.txt"
done
for signal in up_fall dn_fall; do
  "$measure" edges pfd.txt $signal --level "-$half" --from 0.3e-9 > $signal.edges || die "no $signal edges in pfd.txt"
done
pfd_reset_s=$(python3 - up_rise.edges dn_rise.edges up_fall.edges dn_fall.edges <<'PY'
import sys

def edges(path):
    return [float(line.split()[2]) * 1e-9 for line in open(path) if line.startswith("edge ")]

up_rise, dn_rise, up_fall, dn_fall = (edges(path) for path in sys.argv[1:5])
if not len(up_rise) == len(dn_rise) == len(up_fall) == len(dn_fall) == 2:
    sys.exit("model_blocks.sh: up and dn do not pulse once in each of two cycles")
widths = []
for k in range(2):
    start, end = max(up_rise[k], dn_rise[k]), min(up_fall[k], dn_fall[k])
    if not 0 < end - start < 0.5e-9:
        sys.exit(f"model_blocks.sh: up and dn overlap {end - start:.4g} s in cycle {k + 1}")
    widths.append(end - start)
if abs(widths[0] - widths[1]) > 2e-12:
    sys.exit(f"model_blocks.sh: reset pulses of {widths[0]:.4g} and {widths[1]:.4g} s differ")
print(f"{widths[1]:.6g}")
PY
) || die "no reset pulse from pfd.txt"

# parameter file
python3 - "$out" "$dir" "$vdd" "$low" "$high" "$full" "${seed_band:-}" <<PY || die "parameter file not written"
import math
import sys

out, folder, vdd, low, high = sys.argv[1], sys.argv[2], *map(float, sys.argv[3:6])
full, seed_band = sys.argv[6] == "1", sys.argv[7]

def rows(path, skip_names=True):
    lines = [line.split() for line in open(f"{folder}/{path}") if line.strip()]
    return [[float(word) for word in line] for line in (lines[1:] if skip_names else lines)]

def number(value):
    return f"{value:.6g}"

lines = []
def scalar(name, value, note=""):
    lines.append(f"{name} = {number(float(value))}" + (f"  # {note}" if note else ""))

pump = {band: (rows(f"pump_up{band}.txt"), rows(f"pump_dn{band}.txt")) for band in [int(seed_band)]}
sweep = rows("vctrl_sweep.txt")
if any(len(up) != 9 or len(dn) != 9 for up, dn in pump.values()) or len(sweep) != 33:
    sys.exit("model_blocks.sh: a sweep missed points")
for table in [sweep] + [side for pair in pump.values() for side in pair]:
    if abs(table[0][0] - low) > 1e-5 or abs(table[-1][0] - high) > 1e-5:
        sys.exit("model_blocks.sh: a sweep does not span the window")
middle = sweep[16]
worst = max(sweep, key=lambda row: abs(row[1]))

lines.append("# block measurements for the loop model, written by benches/model_blocks.sh")
scalar("r_ohm", "$r_ohm", "R1 x rscale")
scalar("c1_f", "$c1_f", "x cscale")
scalar("c2_f", "$c2_f", "x cscale")
scalar("hold_ohm", "$hold_ohm", "C1 switch and search voltage source")
scalar("search_v", "$search_v")
scalar("window_low_v", low)
scalar("window_high_v", high)
scalar("pfd_reset_s", "$pfd_reset_s")
scalar("divider_delay_s", "$divider_delay_s", "phase buffer copy input to div_clk, N = 16")
scalar("leak_a", middle[1], "into vctrl at mid-window, positive raises vctrl")
lines.append(f"# leak_max_a = {number(worst[1])} at vctrl = {number(worst[0])} V")
scalar("slow_c_f", "$slow_c_f", "Cslow x cscale")
scalar("slow_low_v", "$slow_low_v")
scalar("slow_high_v", "$slow_high_v")
scalar("slow_mid_v", "$slow_mid_v", "vslow preset while vc_hold = 1")

lines += ["", f"table pump  # icp = 8, band {seed_band} for every band, nominal devices, DC, vctrl and the pump output one node, both currents as magnitudes",
          "vctrl_v up_a dn_a"]
for band, (up, dn) in pump.items():
    for (v, i_up), (_, i_dn) in zip(up, dn):
        lines.append(f"{number(v)} {number(i_up)} {number(i_dn)}")
lines.append("end")

if full:
    seeds = rows("pump_seeds.txt", skip_names=False)
    if len(seeds) != $runs:
        sys.exit("model_blocks.sh: pump_seeds.txt does not hold every seed")
    shares = [(i_up - i_dn) / ((i_up + i_dn) / 2) for _, i_up, i_dn in seeds]
    mean = sum(shares) / len(shares)
    sigma = math.sqrt(sum((s - mean) ** 2 for s in shares) / (len(shares) - 1))
    lines += ["", f"pump_seeds_band = {seed_band}", f"table pump_seeds  # icp = 8 at mid-window, band {seed_band}", "seed up_a dn_a"]
    for seed, i_up, i_dn in seeds:
        lines.append(f"{int(seed)} {number(i_up)} {number(i_dn)}")
    lines.append("end")
    lines.append(f"# mismatch_mean_pct = {number(100 * mean)}  (up - dn) / ((up + dn) / 2) over {len(seeds)} seeds")
    lines.append(f"# mismatch_sigma_pct = {number(100 * sigma)}")

    noise_up = rows("noise_up.txt")
    noise_dn = rows("noise_dn.txt")
    if len(noise_up) != len(noise_dn) or len(noise_up) < 20:
        sys.exit("model_blocks.sh: noise spectra are short or unequal")
    lines += ["", f"table pump_noise  # output current, icp = 8, band {seed_band}, source on",
              "offset_hz up_a2_per_hz dn_a2_per_hz"]
    for (f, a_up), (f_dn, a_dn) in zip(noise_up, noise_dn):
        if abs(f - f_dn) > 1e-6 * f:
            sys.exit("model_blocks.sh: noise spectra at different frequencies")
        lines.append(f"{number(f)} {number(a_up ** 2)} {number(a_dn ** 2)}")
    lines.append("end")

lines += ["", "table slow_integrator  # vslow held at slow_mid_v, vc_hold = 0", "vctrl_v i_a"]
for row in sweep[::4]:
    lines.append(f"{number(row[0])} {number(row[2])}")
lines.append("end")

gain = rows("slow_gain.txt", skip_names=False)
if len(gain) != 5:
    sys.exit("model_blocks.sh: slow_gain.txt does not hold five points")
centre = gain[2][1]
lines += ["", "table slow_gain  # band 4 at mid-window vctrl", "vslow_v f_factor"]
for vslow, f in gain:
    lines.append(f"{number(vslow)} {number(f / centre)}")
lines.append("end")
lines.append(f"# band 4 at slow_mid_v: {number(centre * 1e9)} Hz")

with open(out, "w") as target:
    target.write("\n".join(lines) + "\n")
PY

# CPU of every run this script started
times > total.times
cpu=$(tr 'ms' '  ' < total.times | awk '{ for (k = 1; k < NF; k += 2) t += 60 * $k + $(k + 1) } END { printf "%.1f", t }')
figure blocks_cpu_s "$cpu"
