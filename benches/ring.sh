#!/usr/bin/env bash
# Ring tuning curves: every band over the control window at the header's corner
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bands=${RING_BANDS:-0 1 2 3 4 5 6 7}
points=${RING_POINTS:-5}
measure=$repo/build/bin/tisane-measure
source "$repo/benches/lib/common.sh"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

if [[ ! -x $measure ]]; then
  echo "ring.sh: $measure is missing (make tools)" >&2
  exit 1
fi
if [[ -z ${SPICE_USERINIT_DIR:-} ]]; then
  bash "$repo/benches/lib/spiceinit.sh" "$dir"
fi
if (( points < 2 )); then
  echo "ring.sh: RING_POINTS must be at least 2" >&2
  exit 2
fi

# corner supply and control window
vdd=$(sed -n -E 's/^\.param vdd *= *([0-9.eE+-]+).*/\1/p' "$header" | head -1)
if [[ -z $vdd ]]; then
  echo "ring.sh: no vdd in $header" >&2
  exit 1
fi
vctrl_list=$(awk -v vdd="$vdd" -v n="$points" 'BEGIN {
  for (i = 0; i < n; i++) printf "%.4f ", 0.2 + (vdd - 0.4) * i / (n - 1) }')

# parents are not in the cell list, so the deck includes them unless the netlist has them
extra=""
for parent in ring vco; do
  if ! grep -qiE "^\\.subckt +$parent " "$netlist"; then
    extra+=".include $repo/spice/$parent.sp"$'\n'
  fi
done

# ring node load: phase buffers and their receivers
load=$dir/ring_load.sp
if ! grep -qiE '^\.subckt +phase_buffer ' "$netlist"; then
  extra+=".include $repo/spice/phase_buffer.sp"$'\n'
fi
bash "$repo/benches/lib/kitcells.sh" "$dir/kitcells.sp"
bash "$repo/benches/lib/ring_load.sh" "$dir/kitcells.sp" "$load" lumped

# deck for one band: write_deck BAND KICK RUNS EXTRA [SUPPLY_STEP HOLD_STEP]
write_deck() {
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@LOAD@|$load|" \
      -e "s|@BAND@|$1|g" -e "s|@RING_STEP@|${5:-}|" -e "s|@HOLD_STEP@|${6:-}|" "$repo/benches/ring_tb.sp" \
    | awk -v extra="$4" -v runs="$3" -v kick="$2" '
        $0 == "@EXTRA@" { printf "%s", extra; next }
        $0 == "@KICK@" { printf "%s", kick; next }
        $0 == "@RUNS@" { printf "%s", runs; next }
        { print }'
}

run_deck() {
  local deck=$1 log=$2 what=$3
  if ! (cd "$dir" && ngspice -b "$deck" > "$log" 2>&1); then
    echo "ring.sh: ngspice failed on $what (see $log)" >&2
    exit 1
  fi
  if grep -qiE 'timestep too small|aborted|error' "$log"; then
    echo "ring.sh: simulation of $what stopped (see $log)" >&2
    exit 1
  fi
}

# operating point once
# The ring's operating point takes dynamic gmin stepping, about 3 s a run, so every run starts
# from this one instead.
write_deck 4 "" "op"$'\n'"print all > $dir/op.txt"$'\n' "$extra" > "$dir/ring_op.sp"
run_deck "$dir/ring_op.sp" "$dir/ring_op.log" "the operating point"
awk '$2 == "=" && $1 ~ /^[a-z0-9_.]+$/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' "$dir/op.txt" > "$dir/nodeset.sp"
extra+=".include $dir/nodeset.sp"$'\n'

# tune path pole
# Band 7 puts every tune leg on vtune. The pole is lowest where the converter's diode carries
# least, so we take the lowest of the bottom, middle and top of the window.
pole_runs=""
i=0
for vctrl in $(awk -v vdd="$vdd" 'BEGIN { printf "0.2 %.4f %.4f", vdd / 2, vdd - 0.2 }'); do
  pole_runs+="alter vctrl dc=$vctrl"$'\n'"ac dec 50 1e6 1e11"$'\n'
  pole_runs+="let gain = mag(v(xvco.vtune) / v(vctrl))"$'\n'"let edge = 0.7071 * gain[0]"$'\n'
  pole_runs+="meas ac pole$i when gain=\$&edge fall=1"$'\n'"echo pole_hz = \$&pole$i"$'\n'
  i=$((i + 1))
done
write_deck 7 "" "$pole_runs" "$extra" > "$dir/ring_pole.sp"
decks=("run_deck $dir/ring_pole.sp $dir/ring_pole.log \"the tune path's pole\"")

# simulate each band
step=3p
from_s=${RING_FROM:-0.6e-9}
csv=$dir/tuning.csv
echo "band,vctrl_v,f_ghz,power_mw" > "$csv.work"
taps=$dir/taps.csv
taps_from=${RING_TAPS_FROM:-0.9e-9}
echo "band,vctrl_v,tap,edge_ns" > "$taps"
for band in $bands; do
  stop=${RING_STOP:-2.2e-9}
  if (( band < 2 )); then stop=${RING_STOP_LOW:-$stop}; fi
  deck=$dir/ring_band$band.sp
  runs=""
  i=0
  for vctrl in $vctrl_list; do
    runs+="alter vctrl dc=$vctrl"$'\n'"tran $step $stop"$'\n'
    runs+="let ring_diff = v(ph0) - v(ph4)"$'\n'"let ring_current = i(vring)"$'\n'
    runs+="let tap0 = ring_diff"$'\n'"let tap1 = v(ph1) - v(ph5)"$'\n'
    runs+="let tap2 = v(ph2) - v(ph6)"$'\n'"let tap3 = v(ph3) - v(ph7)"$'\n'"let tap4 = -ring_diff"$'\n'
    runs+="wrdata $dir/band${band}_point$i.txt ring_diff ring_current tap0 tap1 tap2 tap3 tap4"$'\n'
    i=$((i + 1))
  done

  # start kick
  # Each band starts differently so that a ring able to start or hold a wrong mode shows it.
  # The lower bands push one stage (band mod 4), the upper bands three stages in the pattern
  # of the 225 degree mode. We kick with a current pulse from the operating point, because an
  # .ic leaves the buffers' coupling capacitors at the wrong charge for several ns.
  stage=$((band % 4))
  kick=""
  if (( band < 4 )); then
    pattern="0:+"
  else
    pattern="0:+ 1:- 3:+"
  fi
  for entry in $pattern; do
    k=$(( (stage + ${entry%%:*}) % 4 ))
    if [[ ${entry##*:} == + ]]; then
      kick+="Ikick$k ph$((k + 4)) ph$k PULSE(0 0.4m 10p 5p 5p 20p 1)"$'\n'
    else
      kick+="Ikick$k ph$k ph$((k + 4)) PULSE(0 0.4m 10p 5p 5p 20p 1)"$'\n'
    fi
  done
  write_deck "$band" "$kick" "$runs" "$extra" > "$deck"
  decks+=("run_deck $deck $dir/ring_band$band.log \"band $band\"")
done

# the pole and the bands, four decks at a time
side_by_side 4 "${decks[@]}" || exit 1
tune_pole_mhz=$(awk '$1 == "pole_hz" && $3 + 0 > 0 { n++; if (n == 1 || $3 < low) low = $3 }
  END { if (n == 3) printf "%.1f", low / 1e6 }' "$dir/ring_pole.log")
if [[ -z $tune_pole_mhz ]]; then
  echo "ring.sh: no tune path pole in $dir/ring_pole.log" >&2
  exit 1
fi

for band in $bands; do
  stop_s=${RING_STOP:-2.2e-9}
  if (( band < 2 )); then stop_s=${RING_STOP_LOW:-$stop_s}; fi
  i=0
  for vctrl in $vctrl_list; do
    wave=$dir/band${band}_point$i.txt
    if ! result=$("$measure" frequency "$wave" ring_diff --level 0 --from "$from_s" --to "$stop_s" 2>&1); then
      echo "ring.sh: band $band does not oscillate at vctrl = $vctrl V: $result" >&2
      exit 1
    fi
    f=$(awk '$1 == "frequency_ghz" {print $3}' <<< "$result")
    p=$("$measure" power "$wave" ring_current --vdd "$vdd" --from "$from_s" --to "$stop_s" | awk '$1 == "power_mw" {print $3}')
    echo "$band,$vctrl,$f,$p" >> "$csv.work"
    for k in 0 1 2 3 4; do
      [[ ${RING_TAPS:-1} == 1 ]] || break
      if ! edges=$("$measure" edges "$wave" tap$k --level 0 --from "$taps_from" --to "$stop_s" 2>&1); then
        echo "ring.sh: tap $k of band $band stops at vctrl = $vctrl V: $edges" >&2
        exit 1
      fi
      awk -v band="$band" -v vctrl="$vctrl" -v k="$k" '$1 == "edge" {print band "," vctrl "," k "," $3}' \
        <<< "$edges" >> "$taps"
    done
    i=$((i + 1))
  done
done

# supply pushing
# One run at the band and vctrl of 4.8 GHz, with vc_hold released as in lock: the ring's supply
# steps 10 mV up and then 10 mV below nominal, and each level is read from 1 to 2 ns after its
# step. By then the bias has followed, while the filtered window middle and tail line still
# hold, so the figure is the pushing above their corners.
if [[ ${RING_PUSHING:-1} == 1 ]]; then
  read -r push_band push_vctrl < <(python3 - "$csv.work" <<'PY'
import csv
import sys

curves = {}
for row in csv.DictReader(open(sys.argv[1])):
    curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
target = 4.8
def distance(band):
    frequencies = [f for _, f in curves[band]]
    return abs((target - min(frequencies)) / (max(frequencies) - min(frequencies)) - 0.5)
band = min(curves, key=distance)
points = sorted(curves[band])
vctrl = points[0][0] if target < points[0][1] else points[-1][0]
for (v0, f0), (v1, f1) in zip(points, points[1:]):
    if f0 <= target <= f1:
        vctrl = v0 + (v1 - v0) * (target - f0) / (f1 - f0)
print(band, f"{vctrl:.4f}")
PY
  )
  if [[ -z ${push_vctrl:-} ]]; then
    echo "ring.sh: no band and vctrl for the supply step" >&2
    exit 1
  fi
  stage=$((push_band % 4))
  kick="Ikick$stage ph$((stage + 4)) ph$stage PULSE(0 0.4m 10p 5p 5p 20p 1)"$'\n'
  supply_step="pwl(0 {vdd} 0.5n {vdd} 0.52n {vdd+0.01} 2.5n {vdd+0.01} 2.54n {vdd-0.01})"
  runs="alter vctrl dc=$push_vctrl"$'\n'"tran 3p 4.5n"$'\n'"let ring_diff = v(ph0) - v(ph4)"$'\n'
  runs+="wrdata $dir/pushing.txt ring_diff"$'\n'
  hold_release="pwl(0 {vdd} 0.1n {vdd} 0.15n 0)"
  write_deck "$push_band" "$kick" "$runs" "$extra" "$supply_step" "$hold_release" > "$dir/ring_pushing.sp"
  run_deck "$dir/ring_pushing.sp" "$dir/ring_pushing.log" "the supply step"
  for window in "1.5e-9 2.5e-9" "3.5e-9 4.5e-9"; do
    read -r from to <<< "$window"
    if ! result=$("$measure" frequency "$dir/pushing.txt" ring_diff --level 0 --from "$from" --to "$to" 2>&1); then
      echo "ring.sh: no frequency after the supply step: $result" >&2
      exit 1
    fi
    awk '$1 == "frequency_ghz" {print $3}' <<< "$result"
  done > "$dir/pushing.csv"
  pushing=$(awk 'NR == 1 {up = $1} NR == 2 {down = $1; n = 2} END { if (n == 2) printf "%.4f", (up - down) * 1e3 / 20 }' "$dir/pushing.csv")
  [[ -n $pushing ]] || { echo "ring.sh: supply step gave no pushing figure" >&2; exit 1; }
fi

# range and band overlap
if ! "$measure" bands "$csv.work" > "$dir/bands.out"; then
  echo "ring.sh: no range or band overlap from $csv.work" >&2
  exit 1
fi
cat "$dir/bands.out"

# figures
status=0
python3 - "$csv.work" "$csv" "$taps" "$tune_pole_mhz" "${pushing:-}" <<'PY' || status=$?
import csv
import sys

source, target, tap_source, tune_pole, pushing = sys.argv[1:6]
rows = list(csv.DictReader(open(source)))
curves = {}
for row in rows:
    curves.setdefault(int(row["band"]), []).append(
        (float(row["vctrl_v"]), float(row["f_ghz"]), float(row["power_mw"])))

with open(target, "w") as out:
    out.write("band,vctrl_v,f_ghz\n")
    for row in rows:
        out.write(f"{row['band']},{row['vctrl_v']},{row['f_ghz']}\n")

def span(band):
    frequencies = [f for _, f, _ in curves[band]]
    return min(frequencies), max(frequencies)

def slope(points, v):
    # Derivative of the parabola through the three samples nearest v
    nearest = sorted(sorted(points, key=lambda p: abs(p[0] - v))[:3])
    (x0, y0, _), (x1, y1, _), (x2, y2, _) = nearest
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    return 2 * a * v + b

def show(name, value):
    print(f"{name} = {value:.4g}")

# gain and power of the band that holds 4.8 GHz nearest its middle
target = 4.8
def distance(band):
    low, high = span(band)
    return abs((target - low) / (high - low) - 0.5)
band = min(curves, key=distance)
points = sorted(curves[band])
if len(points) >= 3:
    first, last = points[0][0], points[-1][0]
    for share in (10, 50, 90):
        v = first + (last - first) * share / 100
        show(f"kvco{share}_ghz_per_v", slope(points, v))
show("kvco_band", band)

# flatness over 10 to 90 % of the window, every band
if all(len(curves[b]) >= 3 for b in curves):
    flatness = 0.0
    for each in curves.values():
        first, last = min(each)[0], max(each)[0]
        middle = slope(each, (first + last) / 2)
        for share in (10, 90):
            edge = slope(each, first + (last - first) * share / 100)
            flatness = max(flatness, abs(edge / middle - 1))
    show("kvco_flatness_pct", 100 * flatness)
show("tune_pole_mhz", float(tune_pole))
if pushing:
    show("supply_pushing_mhz_per_mv", float(pushing))
for (v0, f0, p0), (v1, f1, p1) in zip(points, points[1:]):
    if f0 <= target <= f1:
        show("power_ring_mw", p0 + (p1 - p0) * (target - f0) / (f1 - f0))
        break

# tap placement
# Tap k must cross k/8 of a period after tap 0, and tap 4 is the complement of tap 0,
# so the last spacing closes the wrap from tap 3 back to tap 0.
edges = {}
for row in csv.DictReader(open(tap_source)):
    key = (int(row["band"]), row["vctrl_v"])
    edges.setdefault(key, {}).setdefault(int(row["tap"]), []).append(float(row["edge_ns"]) * 1e3)
spacing_worst = 0.0
misplaced = []
for (band, vctrl), taps in sorted(edges.items()):
    reference = taps[0]
    if len(reference) < 2 or any(k not in taps for k in range(5)):
        misplaced.append((band, vctrl, "too few tap edges to place"))
        continue
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    worst = (0, 0.0)
    for start in reference:
        placement = [0.0]
        for k in range(1, 5):
            offset = min(taps[k], key=lambda t: abs((t - start - k * period / 8 + period / 2) % period - period / 2))
            placement.append((offset - start - k * period / 8 + period / 2) % period - period / 2)
        for k in range(4):
            spacing_worst = max(spacing_worst, abs(placement[k + 1] - placement[k]))
        worst = max(worst, *((k, 360 * placement[k] / period) for k in range(5)), key=lambda w: abs(w[1]))
    if abs(worst[1]) > 20:
        tap, degrees = worst
        misplaced.append((band, vctrl, f"tap {tap} sits {degrees:.0f} degrees off its place at {45 * tap} degrees"))
if edges:
    show("tap_spacing_error_max_ps", spacing_worst)
if misplaced:
    for band, vctrl, reason in misplaced:
        print(f"ring.sh: ring not in its 45 degree mode in band {band} at vctrl = {vctrl} V: {reason}", file=sys.stderr)
    sys.exit(3)
PY
rm -f "$csv.work"

# CPU of every run this bench started
times > "$dir/times.txt"
awk 'NR == 2 {
  for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "cpu_s = %.1f\n", total }' "$dir/times.txt"
exit "$status"
