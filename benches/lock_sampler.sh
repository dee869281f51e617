#!/usr/bin/env bash
# Lock sampler window edges at the header's corner
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib/common.sh"

dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
template=$ROOT/benches/lock_sampler_tb.sp
resolution_ps=${LOCK_SAMPLER_RESOLUTION_PS:-2}
first_step_ps=8
limit_ps=400

[ -f "$header" ] || die "no header $header"
[ -f "$netlist" ] || die "no netlist $netlist"
grep -qiE '^\.subckt +lock_sampler ' "$netlist" || die "$netlist has no subcircuit lock_sampler"
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)
rm -f "$dir"/trial_*.sp "$dir"/trial_*.log "$dir"/trial_*.txt "$dir/trials.csv"
bash "$ROOT/benches/lib/kitcells.sh" "$dir/kitcells.sp"
vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$header" | head -1)
[ -n "$vdd" ] || die "no vdd in $header"

# write_deck DECK STATE SUPPLY_START REF_RISE DIV_RISE FALL STOP SAVE_FROM WAVES VECTORS
write_deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@KITCELLS@|$dir/kitcells.sp|" \
      -e "s|@STATE@|$2|" -e "s|@SUPPLY_START@|$3|" -e "s|@REF_RISE@|$4|g" -e "s|@DIV_RISE@|$5|g" \
      -e "s|@REF_FALL@|$6|g" -e "s|@DIV_FALL@|$6|g" -e "s|@STOP@|$7|" -e "s|@SAVE_FROM@|$8|" \
      -e "s|@WAVES@|$9|" -e "s|@VECTORS@|${10}|" "$template" > "$1"
}

# settled state
# Each trial starts from the state at the end of this run, so the delay rail sits at its level
# between edges and a trial needs no settling time of its own. One pulse at zero phase error
# leaves both flops holding 0, as in lock: a flop decides a little differently when it must
# change its output, and the window edges are those seen from inside the window.
# The pulse comes 3 ns after the supply. At ss, -40 C and 0.665 V the rail and the delay stages
# took about 1 ns to come up, a pulse at 200 ps found them still rising, and both flops were left
# high. At tt, ss_hot and ff_cold the later pulse gives the same window edges.
echo "* no state yet" > "$dir/empty.ic"
write_deck "$dir/settle.sp" "$dir/empty.ic" 0 3n 3n 3.3n 6n 5.8n "$dir/settle.txt" all
run_ngspice "$dir/settle.sp" "$dir/settle.log"
python3 - "$dir/settle.txt" "$dir/state.ic" <<'PY' || die "no settled state from $dir/settle.txt"
import sys

source, target = sys.argv[1:3]
with open(source) as waves:
    names = waves.readline().split()
    rows = [line.split() for line in waves if line.strip()]
if len(rows) < 2 or "xsampler.rail" not in names:
    sys.exit("settle run: no rail in the saved vectors")
first, last = rows[0], rows[-1]
rail = names.index("xsampler.rail")
drift = abs(float(last[rail]) - float(first[rail]))
if drift > 0.5e-3:
    sys.exit(f"settle run: rail still moving by {drift * 1e3:.2f} mV at the end")
for name in ("early", "late"):
    if float(last[names.index(name)]) > 0.1:
        sys.exit(f"settle run: {name} is not low after a pulse at zero phase error")
with open(target, "w") as out:
    for name, value in zip(names[1:], last[1:]):
        if "#" not in name and name != "time" and not name.startswith("i("):
            out.write(f".ic v({name})={value}\n")
PY

# trial PHASE_PS: one rising edge pair, div rising PHASE_PS after ref at the sources
# Sets trial_phase_ps (div minus ref at the cell's pins), trial_early and trial_late.
trials=0
echo "source_ps,pin_ps,early,late" > "$dir/trials.csv"
trial() {
  local phase_ps=$1
  trials=$((trials + 1))
  local deck=$dir/trial_$trials.sp waves=$dir/trial_$trials.txt result
  local timing
  timing=$(awk -v phase="$phase_ps" 'BEGIN {
    start = 20; ref = (phase < 0) ? start - phase : start; div = ref + phase
    stop = ((ref > div) ? ref : div) + 150
    printf "%gp %gp %gp", ref, div, stop }')
  read -r ref_edge div_edge stop <<< "$timing"
  write_deck "$deck" "$dir/state.ic" "'vdd'" "$ref_edge" "$div_edge" 1 "$stop" 0 "$waves" "v(ref) v(div) v(early) v(late)"
  run_ngspice "$deck" "$dir/trial_$trials.log"
  result=$(python3 - "$waves" "$vdd" <<'PY'
import sys

path, vdd = sys.argv[1], float(sys.argv[2])
with open(path) as waves:
    names = waves.readline().split()
    rows = [[float(x) for x in line.split()] for line in waves if line.strip()]
column = {name: names.index(name) for name in ("v(ref)", "v(div)", "v(early)", "v(late)")}

def rise(name):
    k = column[name]
    for a, b in zip(rows, rows[1:]):
        if a[k] < vdd / 2 <= b[k]:
            return a[0] + (vdd / 2 - a[k]) * (b[0] - a[0]) / (b[k] - a[k])
    sys.exit(f"{name} never rises through vdd/2")

# A flop still undecided at the end was clocked on its window edge: level 2.
def level(name):
    v = rows[-1][column[name]]
    if 0.2 * vdd < v < 0.8 * vdd:
        return 2
    return int(v > vdd / 2)

print(f"{(rise('v(div)') - rise('v(ref)')) * 1e12:.3f} {level('v(early)')} {level('v(late)')}")
PY
  ) || die "trial $trials at $phase_ps ps: unreadable result (see $waves)"
  read -r trial_phase_ps trial_early trial_late <<< "$result"
  echo "$phase_ps,$trial_phase_ps,$trial_early,$trial_late" >> "$dir/trials.csv"
  if (( trial_early == 1 && trial_late == 1 )); then
    die "early and late both high at $trial_phase_ps ps"
  fi
}

# side OUTPUT: where the last trial lies for OUTPUT's edge
# early is high below its edge and late above it, so "below" means early high or late low.
# An undecided flop means the trial hit the edge itself.
side() {
  local value
  if [ "$1" = early ]; then value=$trial_early; else value=$trial_late; fi
  if (( value == 2 )); then
    echo edge
  elif { [ "$1" = early ] && (( value == 1 )); } || { [ "$1" = late ] && (( value == 0 )); }; then
    echo below
  else
    echo above
  fi
}

# search OUTPUT GUESS_PS STEP_PS: the edge of OUTPUT, into edge_ps and edge_below, edge_above
# A march from the guess, its step doubling from STEP_PS, brackets the edge, then bisection
# narrows the bracket to resolution_ps at the pins. Phases step at the sources, edges are read
# at the pins.
search() {
  local output=$1 probe=$2 step=$3 where middle
  local below="" below_pin="" above="" above_pin=""
  while [ -z "$below" ] || [ -z "$above" ]; do
    awk -v p="$probe" -v l="$limit_ps" 'BEGIN { exit !(p > -l && p < l) }' \
      || die "no $output edge between -$limit_ps and $limit_ps ps"
    trial "$probe"
    where=$(side "$output")
    if [ "$where" = edge ]; then
      edge_ps=$trial_phase_ps; edge_below=$probe; edge_above=$probe
      return
    elif [ "$where" = below ]; then
      below=$probe; below_pin=$trial_phase_ps
      probe=$(awk -v p="$probe" -v s="$step" 'BEGIN { print p + s }')
    else
      above=$probe; above_pin=$trial_phase_ps
      probe=$(awk -v p="$probe" -v s="$step" 'BEGIN { print p - s }')
    fi
    step=$(awk -v s="$step" 'BEGIN { print 2 * s }')
  done
  while awk -v a="$above_pin" -v b="$below_pin" -v r="$resolution_ps" 'BEGIN { exit !(a - b > r) }'; do
    middle=$(awk -v a="$above" -v b="$below" 'BEGIN { printf "%.3f", (a + b) / 2 }')
    trial "$middle"
    where=$(side "$output")
    if [ "$where" = edge ]; then
      edge_ps=$trial_phase_ps; edge_below=$middle; edge_above=$middle
      return
    elif [ "$where" = below ]; then
      below=$middle; below_pin=$trial_phase_ps
    else
      above=$middle; above_pin=$trial_phase_ps
    fi
  done
  edge_ps=$(awk -v a="$above_pin" -v b="$below_pin" 'BEGIN { printf "%.2f", (a + b) / 2 }')
  edge_below=$below; edge_above=$above
}

# window edges
# The cell is symmetric in ref and div, so the early search starts from the mirror of the late
# edge's bracket and usually closes in two trials.
search late 150 "$first_step_ps"
late_ps=$edge_ps
search early "$(awk -v a="$edge_above" 'BEGIN { print -a }')" "$resolution_ps"
early_ps=$edge_ps
figure early_threshold_ps "$early_ps"
figure late_threshold_ps "$late_ps"
figure window_ps "$(awk -v a="$late_ps" -v b="$early_ps" 'BEGIN { printf "%.2f", a - b }')"
echo "$trials trials" > "$dir/trials.txt"

# CPU of every run this bench started
cpu_now
printf 'cpu_s = %.1f\n' "$cpu"
