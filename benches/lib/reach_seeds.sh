#!/usr/bin/env bash
# Band search for 3.6 and 4.8 GHz in the hold, and the band found after the hand-over, over the
# mismatch seeds: reach_seeds.sh FOLDER
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$ROOT/benches/lib/common.sh"

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${1:?usage: reach_seeds.sh FOLDER}
measure=$ROOT/build/bin/tisane-measure
[ -x "$measure" ] || die "build/bin/tisane-measure is missing (make tools)"
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)

# corner values
mismatch_settings "$header"
# search voltage of the built block, and the window
bash "$ROOT/benches/lib/search_voltage.sh" "$dir/search_voltage" > "$dir/search_voltage.out" \
  || die "no search voltage from the built block (see $dir/search_voltage)"
search_v=$(value search_v < "$dir/search_voltage.out") || die "no search_v in $dir/search_voltage.out"
v_low=0.2000
v_high=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd - 0.2 }')
targets="3.6 4.8"

# blocks the netlist leaves out
extra=""
includes=()
for block in ring vco phase_buffer tx_buffer; do
  if ! grep -qiE "^\.subckt +$block " "$netlist"; then
    extra+=".include $ROOT/spice/$block.sp"$'\n'
    includes+=("$ROOT/spice/$block.sp")
  fi
done

# circuit NAME HOLD SLOW_LINE [NODESET [CONTROL_FILE]] writes one circuit, a whole deck with a
# control file
circuit() {
  local lines=$extra control=""
  [ -n "${4:-}" ] && lines+=".include $4"$'\n'
  [ -n "${5:-}" ] && control=$5
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@VCTRL@|$search_v|" -e "s|@HOLD@|$2|" \
      -e "s|@SLOW@|$3|" "$ROOT/benches/reach_tb.sp" \
    | awk -v extra="$lines" -v control="$control" '
        $0 == "@EXTRA@" { printf "%s", extra; next }
        $0 == "@CONTROL@" {
          if (control != "") {
            print ".control"
            while ((getline line < control) > 0) print line
            print "quit"
            print ".endc"
          }
          next
        }
        { print }' > "$dir/$1.sp"
}

# session NAME CONTROL_FILE runs control lines that source their own circuits
session() {
  {
    echo "* reach runs: $1"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    cat "$2"
    echo "rusage"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/$1.sp"
  local before
  cpu_now
  before=$cpu
  run_ngspice "$dir/$1.sp" "$dir/$1.log"
  cpu_now
  echo "$1 $(awk -v a="$before" -v b="$cpu" 'BEGIN { printf "%.1f", b - a }')" >> "$dir/sessions.txt"
}

# nodeset < listing of print all
nodeset() {
  awk '$2 == "=" && $1 ~ /^[a-z0-9_.]+$/ { printf ".nodeset v(%s)=%s\n", $1, $3; n++ } END { exit !n }'
}

# band code lines: bands BAND
bands() {
  local bit
  for bit in 0 1 2; do
    echo "alter vband$bit dc=$(awk -v on=$(( $1 >> bit & 1 )) -v vdd="$vdd" 'BEGIN { print on * vdd }')"
  done
}

# nominal operating point in the hold, in two steps
# From zero, the free ring at its balance point and the buffers at their trip points failed every
# stepping at ss, -40 C and 0.665 V, with every node NaN. So each ring output pair is first tied
# through 1 ohm, which leaves the ring no differential loop, and the free ring then starts from
# that solution. Every operating point of these runs skips ngspice's first plain Newton attempt
# (noopiter) and goes straight to gmin stepping: from a start near its solution that attempt
# diverged at the same crossing and left every node NaN, which gmin stepping, source stepping and
# the transient start then kept.
printf 'Rtie%d ring%d ring%d 1\n' 0 0 4 1 1 5 2 2 6 3 3 7 > "$dir/ring_tie.sp"
cat > "$dir/held_tied.control" <<END
option noopiter
$(bands 4)
op
print all > $dir/held_tied.txt
END
circuit held_tied 1 "" "$dir/ring_tie.sp" "$dir/held_tied.control"
run_ngspice "$dir/held_tied.sp" "$dir/held_tied.log"
nodeset < "$dir/held_tied.txt" > "$dir/held_tied.nodeset" || die "no tied operating point in $dir/held_tied.txt"
cat > "$dir/held_op.control" <<END
option noopiter
$(bands 4)
op
print all > $dir/held_op.txt
END
circuit held_op 1 "" "$dir/held_tied.nodeset" "$dir/held_op.control"
run_ngspice "$dir/held_op.sp" "$dir/held_op.log"
nodeset < "$dir/held_op.txt" > "$dir/held.nodeset" || die "no held operating point in $dir/held_op.txt"

# mismatch draws
# Every transistor of the oscillator and its loads is drawn: ring, bias block with the tail
# reference, tune converter, re-centering path, pump reference, the vco's precharge and every
# buffer. Paths, seeds and draws are those of the phases bench, whose deck and the core use the
# same instance names. REACH_MISMATCH, a pattern on the device path, keeps the other devices
# nominal, for finding which devices matter.
python3 "$ROOT/benches/lib/mismatch_draws.py" devices "$dir/held_op.sp" "$netlist" "${includes[@]}" \
  > "$dir/devices.txt" || die "no transistor list for the reach runs"
[ -s "$dir/devices.txt" ] || die "no transistors found for the reach runs"
python3 "$ROOT/benches/lib/mismatch_draws.py" draws "$dir/devices.txt" --sigma "$vt_sigma" --runs "$runs" \
  --seed-base "$seed_base" --only "${REACH_MISMATCH:-.}" > "$dir/draws.csv" || die "no mismatch draws"

# alters RUN: every device's delvtrand, zero in run 0
alters() {
  if (( $1 == 0 )); then
    awk '{ print "alter " $1 " delvtrand=0" }' "$dir/devices.txt"
  else
    awk -F, -v run="$1" '$1 == run { print "alter " $3 " delvtrand=" $5 }' "$dir/draws.csv"
  fi
}

# each seed's own operating points
# A seed's operating point takes gmin stepping, about 2 s, and from its own solution it takes
# 20 ms. So each seed's held and released states are solved once, and every later run of the seed
# sources a circuit that starts from them. The held one is solved in two steps, as the nominal
# one: with the ring's output pairs tied, from the nominal tied solution, then free from that.
# Without the ties, one seed at ff_cold failed every stepping from the whole nominal solution and
# another from zero, where the self-biased buffers have no start, and at ss, -40 C and 0.665 V
# seeds failed from the nominal buffers alone. The nominal released state takes the same two
# steps, because at that crossing it failed every stepping from the free held solution. Out of
# the hold vslow is an integrator's output, which moves a few mV a microsecond, so it is held by
# a source at the value that the hold left on it.
cp "$dir/held_op.txt" "$dir/held_op_0.txt"
declare -A held_vslow=()
slow_of() {
  held_vslow[$1]=$(awk '$1 == "vslow" && $2 == "=" { print $3 }' "$dir/held_op_$1.txt")
  [ -n "${held_vslow[$1]}" ] || die "no vslow in $dir/held_op_$1.txt"
}
slow_of 0
circuit held_0 1 "" "$dir/held.nodeset"
cat "$dir/ring_tie.sp" "$dir/held_tied.nodeset" > "$dir/tied_start.inc"
circuit held_tied_start 1 "" "$dir/tied_start.inc"
circuit released_tied_0 0 "Vslow vslow 0 dc ${held_vslow[0]}" "$dir/tied_start.inc"
{
  echo "source $dir/released_tied_0.sp"
  echo "option noopiter"
  echo "op"
  echo "print all > $dir/released_tied_0.txt"
  echo "remcirc"
  echo "source $dir/held_tied_start.sp"
  echo "option noopiter"
  for run in $(seq 1 "$runs"); do
    alters "$run"
    echo "op"
    echo "print all > $dir/held_tied_$run.txt"
  done
} > "$dir/held_tied_ops.control"
session held_tied_ops "$dir/held_tied_ops.control"
nodeset < "$dir/released_tied_0.txt" > "$dir/released_tied_0.nodeset" || die "no tied released operating point"
circuit released_nominal 0 "Vslow vslow 0 dc ${held_vslow[0]}" "$dir/released_tied_0.nodeset"
{
  echo "source $dir/released_nominal.sp"
  echo "option noopiter"
  echo "op"
  echo "print all > $dir/released_op_0.txt"
  echo "remcirc"
  for run in $(seq 1 "$runs"); do
    nodeset < "$dir/held_tied_$run.txt" > "$dir/held_tied_$run.nodeset" || die "no tied operating point for run $run"
    circuit "held_free_$run" 1 "" "$dir/held_tied_$run.nodeset"
    echo "source $dir/held_free_$run.sp"
    echo "option noopiter"
    alters "$run"
    echo "op"
    echo "print all > $dir/held_op_$run.txt"
    echo "remcirc"
  done
} > "$dir/held_ops.control"
session held_ops "$dir/held_ops.control"

# The released state differs from the held one mostly in the precharged nodes, so a seed's
# released solution starts from its held one moved by the nominal run's difference.
{
  for run in $(seq 1 "$runs"); do
    nodeset < "$dir/held_op_$run.txt" > "$dir/held_$run.nodeset" || die "no held operating point for run $run"
    slow_of "$run"
    circuit "held_$run" 1 "" "$dir/held_$run.nodeset"
    awk 'FILENAME == ARGV[1] && $2 == "=" { held[$1] = $3; next }
      FILENAME == ARGV[2] && $2 == "=" { released[$1] = $3; next }
      $2 == "=" && $1 ~ /^[a-z0-9_.]+$/ {
        shift = ($1 in held && $1 in released) ? released[$1] - held[$1] : 0
        printf ".nodeset v(%s)=%.9g\n", $1, $3 + shift; n++ }
      END { exit !n }' "$dir/held_op_0.txt" "$dir/released_op_0.txt" "$dir/held_op_$run.txt" \
      > "$dir/released_start_$run.nodeset" || die "no released start for run $run"
    circuit "released_$run" 0 "Vslow vslow 0 dc ${held_vslow[$run]}" "$dir/released_start_$run.nodeset"
    echo "source $dir/released_$run.sp"
    echo "option noopiter"
      alters "$run"
    echo "op"
    echo "print all > $dir/released_op_$run.txt"
    echo "remcirc"
  done
} > "$dir/released_ops.control"
session released_ops "$dir/released_ops.control"
for run in $(seq 0 "$runs"); do
  nodeset < "$dir/released_op_$run.txt" > "$dir/released_$run.nodeset" || die "no released operating point for run $run"
  circuit "released_$run" 0 "Vslow vslow 0 dc ${held_vslow[$run]}" "$dir/released_$run.nodeset"
done

# run lengths
# A run is read once the kick has died away: over two periods from the second rising edge after
# 0.04 ns, and again from the first, and the two readings must agree within 0.2 %. The first
# period after the kick runs about 1.6 % fast. At ff_cold the held ring still speeds up by about
# 0.06 % a period after the kick has gone, as the slow nodes of the hold settle, and 16 of 21
# held runs of band 4 read 0.10 to 0.15 % apart between the two windows; at 0.1 % the reach step
# stopped there, even with the runs twice as long. In 64 held runs of 11 periods at tt (nominal and
# seeds, bands 2 to 6), a reading over the first two periods ran 0.3 to 0.9 % fast against one
# over four periods from the sixth edge, and one from the third edge came within -0.09 to
# +0.004 % of it. Over 188 runs of 6 periods at tt, the reading from the second edge came within
# -0.08 to +0.03 % of the one from the third, and the two windows agreed within 0.083 %. Longer
# runs did not fit the phases bench's time: with 6 periods its reach step took 906 and 958 CPU
# seconds at ff_cold and tt, and the bench stopped at its limit. The first rising edge after the
# kick came 0.64 to 0.75 of a period from the start (tt, 117 runs), so a run lasts 5 periods of
# a frequency guessed at or below its own from the run's nearest known band. Bands were seen 7
# to 15 % apart at the search voltage. The step is a fiftieth of the guessed period and at most
# 4 ps, as in the shared step's trials, because longer steps stopped on a time step too small
# (7.8 ps at tt, 5 ps at ff_cold). A run too short, or not settled, is run again at twice the
# length with both windows twice as late.
declare -A held_ghz=()
from=0.04e-9

# A seed's tail line predicts its frequency: at tt the held band 4 followed exp(0.0103 per mV) of
# the held line's offset from nominal within -6.4 to +6.7 %, and the released band found followed
# exp(0.0095 and 0.0069 per mV) of the line's move out of the hold at 0.2 V and vdd - 0.2 V within
# -8 to +5 % and -8 to +13 %.
declare -A tail_v=()
for run in $(seq 0 "$runs"); do
  for state in held released; do
    tail_v[$state,$run]=$(awk '$1 == "xvco.vtail_ring" && $2 == "=" { print $3 }' "$dir/${state}_op_$run.txt")
    [ -n "${tail_v[$state,$run]}" ] || die "no tail line in $dir/${state}_op_$run.txt"
  done
done

# guess RUN BAND prints a frequency in GHz at or below the held one
guess() {
  local run=$1 band=$2 known best="" distance best_distance=0
  for known in 0 1 2 3 4 5 6 7; do
    [ -n "${held_ghz[$run,$known]:-}" ] || continue
    distance=$(( known > band ? known - band : band - known ))
    if [ -z "$best" ] || (( distance < best_distance )); then
      best=$known
      best_distance=$distance
    fi
  done
  if [ -z "$best" ]; then
    awk -v f="${held_ghz[0,4]}" -v seed="${tail_v[held,$run]}" -v nominal="${tail_v[held,0]}" \
      'BEGIN { printf "%.4f", 0.9 * f * exp(10.3 * (seed - nominal)) }'
  else
    awk -v f="${held_ghz[$run,$best]}" -v d=$(( band - best )) \
      'BEGIN { printf "%.4f", 0.95 * f * (d < 0 ? 0.87 ^ -d : 1.08 ^ d) }'
  fi
}

# simulate NAME STATE LIST SCALE [fresh]: LIST has lines "RUN BAND VCTRL GHZ_GUESS", STATE is
# held or released, and each run writes NAME_RUN_BAND_VCTRL.txt. The runs that failed are left
# in NAME.failed.
# A run starts from its seed's solution at band 4 and the search voltage. At ff_cold one run in
# about 170 failed every stepping from there, so a failed run is not fatal here: with fresh, the
# run starts again from its seed's buffers alone and takes gmin stepping, as the seed's own
# operating point did.
simulate() {
  local name=$1 state=$2 list=$3 scale=$4 fresh=${5:-} run band vctrl guess_ghz circuit_name before part parts
  local decks=()
  parts=$(grep -c . "$list" || true)
  (( parts <= 3 )) || parts=3
  (( parts > 0 )) || parts=1
  for part in $(seq 1 "$parts"); do
    : > "$dir/${name}_part$part.control"
  done
  part=0
  while read -r run band vctrl guess_ghz; do
    part=$((part % parts + 1))
    {
      circuit_name=${state}_$run
      if [ -n "$fresh" ]; then
        circuit_name=${state}_fresh_$run
        if [ ! -s "$dir/$circuit_name.sp" ]; then
          awk '$2 == "=" && $1 ~ /^x(phase|divbuf|dummy|tx)[0-9]*\./ { printf ".nodeset v(%s)=%s\n", $1, $3; n++ }
            END { exit !n }' "$dir/${state}_op_$run.txt" > "$dir/$circuit_name.nodeset" \
            || die "no buffer nodes in $dir/${state}_op_$run.txt"
          if [ "$state" = held ]; then
            circuit "$circuit_name" 1 "" "$dir/$circuit_name.nodeset"
          else
            circuit "$circuit_name" 0 "Vslow vslow 0 dc ${held_vslow[$run]}" "$dir/$circuit_name.nodeset"
          fi
        fi
      fi
      echo "echo reach_run $run $band $vctrl"
      echo "source $dir/$circuit_name.sp"
      alters "$run"
      bands "$band"
      echo "alter vctrl dc=$vctrl"
      awk -v f="$guess_ghz" -v scale="$scale" 'BEGIN {
        step = 1e3 / (50 * f)
        printf "tran %.2fp %.4gn\n", step < 4 ? step : 4, scale * 5 / f }'
      echo "let ring_diff = v(ring0) - v(ring4)"
      echo "wrdata $dir/${name}_${run}_${band}_$vctrl.txt ring_diff v(xvco.vtail_ring)"
      echo "remcirc"
    } >> "$dir/${name}_part$part.control"
  done < "$list"
  for part in $(seq 1 "$parts"); do
    {
      echo "* reach runs: $name, part $part of $parts"
      echo ".control"
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      cat "$dir/${name}_part$part.control"
      echo "rusage"
      echo "quit"
      echo ".endc"
      echo ".end"
    } > "$dir/${name}_part$part.sp"
    decks+=("ngspice -b $dir/${name}_part$part.sp > $dir/${name}_part$part.log 2>&1")
  done
  cpu_now
  before=$cpu
  side_by_side 3 "${decks[@]}" || die "ngspice failed on $dir/${name}_part*.sp (see their logs)"
  cpu_now
  echo "$name $(awk -v a="$before" -v b="$cpu" 'BEGIN { printf "%.1f", b - a }')" >> "$dir/sessions.txt"

  # each error line with the run it belongs to
  for part in $(seq 1 "$parts"); do
    unrecovered "$dir/${name}_part$part.log" \
      | awk '/^reach_run / { run = $2 " " $3 " " $4; next } { print $0 "\t#" (run == "" ? "none" : run) }' \
      | { grep -E -i "$ngspice_failures" || true; } | sed 's/.*\t#//'
  done | sort -u > "$dir/$name.failed"
  ! grep -qx none "$dir/$name.failed" || die "ngspice reported an error outside a run in $dir/${name}_part*.sp (see their logs)"
}

# frequency_of FILE SCALE prints GHz, or fails when the run holds too few edges or has not settled
frequency_of() {
  "$measure" reach settled "$1" ring_diff --level 0 --from "$from" --early $(($2)) --late $((2 * $2)) --periods 2 \
    --tolerance 0.2 2> /dev/null | value frequency_ghz
}

# run_list NAME STATE LIST simulates, runs the failed ones again from a fresh start and the short
# ones at twice the length, and writes NAME.results with lines "RUN BAND VCTRL GHZ"
run_list() {
  local name=$1 state=$2 list=$3 run band vctrl guess_ghz f
  simulate "$name" "$state" "$list" 1
  : > "$dir/$name.results"
  : > "$dir/${name}_fresh.list"
  : > "$dir/${name}_again.list"
  while read -r run band vctrl guess_ghz; do
    if grep -qx "$run $band $vctrl" "$dir/$name.failed"; then
      echo "$run $band $vctrl $guess_ghz" >> "$dir/${name}_fresh.list"
    elif f=$(frequency_of "$dir/${name}_${run}_${band}_$vctrl.txt" 1); then
      echo "$run $band $vctrl $f" >> "$dir/$name.results"
    else
      echo "$run $band $vctrl $guess_ghz" >> "$dir/${name}_again.list"
    fi
  done < "$list"
  restarted=$(grep -c . "$dir/${name}_fresh.list" || true)
  if (( restarted > 0 )); then
    simulate "${name}_fresh" "$state" "$dir/${name}_fresh.list" 1 fresh
    [ ! -s "$dir/${name}_fresh.failed" ] || die "ngspice reported an error on $dir/${name}_fresh.sp (see $dir/${name}_fresh.log)"
    while read -r run band vctrl guess_ghz; do
      if f=$(frequency_of "$dir/${name}_fresh_${run}_${band}_$vctrl.txt" 1); then
        echo "$run $band $vctrl $f" >> "$dir/$name.results"
      else
        echo "$run $band $vctrl $guess_ghz" >> "$dir/${name}_again.list"
      fi
    done < "$dir/${name}_fresh.list"
  fi
  retried=$(grep -c . "$dir/${name}_again.list" || true)
  if (( retried > 0 )); then
    simulate "${name}_again" "$state" "$dir/${name}_again.list" 2 fresh
    [ ! -s "$dir/${name}_again.failed" ] || die "ngspice reported an error on $dir/${name}_again.sp (see $dir/${name}_again.log)"
    while read -r run band vctrl guess_ghz; do
      f=$(frequency_of "$dir/${name}_again_${run}_${band}_$vctrl.txt" 2) \
        || die "run $run, band $band gives no settled frequency at vctrl = $vctrl V (see $dir/${name}_again_${run}_${band}_$vctrl.txt)"
      echo "$run $band $vctrl $f" >> "$dir/$name.results"
    done < "$dir/${name}_again.list"
  fi
}

# band search in the hold
# The three trials of both targets are made a step at a time, every run in one session. Run 0's
# first trial comes first, because it sets the guess for the other runs' first.
echo "run,band,f_ghz" > "$dir/held.csv"
echo "0 4 $search_v 3.0" > "$dir/held0.list"
retries=0
restarts=0
for level in 0 1 2 3; do
  if (( level > 0 )); then
    for target in $targets; do
      "$measure" reach search "$dir/held.csv" --target "$target" --runs "$runs" > "$dir/search$level.$target.out" \
        || die "the band search cannot go on (see $dir/held.csv)"
    done
    awk '$1 == "run" && $3 == "trial" { print $2, $4 }' "$dir"/search$level.*.out | sort -n -k1,1 -k2,2 -u \
      | while read -r run band; do echo "$run $band $search_v $(guess "$run" "$band")"; done > "$dir/held$level.list"
  fi
  [ -s "$dir/held$level.list" ] || break
  run_list "held$level" held "$dir/held$level.list"
  retries=$((retries + retried))
  restarts=$((restarts + restarted))
  while read -r run band vctrl f; do
    held_ghz[$run,$band]=$f
    echo "$run,$band,$f" >> "$dir/held.csv"
  done < "$dir/held$level.results"
done
for target in $targets; do
  "$measure" reach search "$dir/held.csv" --target "$target" --runs "$runs" > "$dir/found.$target.out" \
    || die "no band found (see $dir/held.csv)"
  [ "$(value trials_pending < "$dir/found.$target.out")" = 0 ] || die "the band search for $target GHz did not end"
done

# the band found, out of the hold, at both ends of the window
# Band 0 is never a trial, so its guess comes from band 1.
awk '$1 == "run" && $3 == "band" { print $2, $4 }' "$dir"/found.*.out | sort -n -k1,1 -k2,2 -u \
  | while read -r run band; do
      guess_ghz=$(guess "$run" "$band")
      move=$(awk -v held="${tail_v[held,$run]}" -v released="${tail_v[released,$run]}" 'BEGIN { print released - held }')
      echo "$run $band $v_low $(awk -v f="$guess_ghz" -v move="$move" 'BEGIN { printf "%.4f", 0.93 * f * exp(9.5 * move) }')"
      echo "$run $band $v_high $(awk -v f="$guess_ghz" -v move="$move" 'BEGIN { printf "%.4f", f * exp(6.9 * move) }')"
    done > "$dir/released.list"
run_list released released "$dir/released.list"
retries=$((retries + retried))
restarts=$((restarts + restarted))
echo "run,band,vctrl_v,f_ghz" > "$dir/released.csv"
awk '{ print $1 "," $2 "," $3 "," $4 }' "$dir/released.results" >> "$dir/released.csv"

# margins
for target in $targets; do
  "$measure" reach margins "$dir/held.csv" "$dir/released.csv" --target "$target" --low "$v_low" --high "$v_high" \
    --runs "$runs" > "$dir/margins.$target.out" || die "no reach margins for $target GHz (see $dir/released.csv)"
done

cpu_now
cpu_s=$cpu
{
  for side in low high; do
    target=3.6
    [ $side = high ] && target=4.8
    figure "reach_margin_${side}_pct" "$(value margin_min_pct < "$dir/margins.$target.out")"
    figure "reach_worst_run_$side" "$(value worst_run < "$dir/margins.$target.out")"
    figure "reach_band_min_$side" "$(value band_min < "$dir/margins.$target.out")"
    figure "reach_band_max_$side" "$(value band_max < "$dir/margins.$target.out")"
    figure "reach_runs_out_of_reach_$side" "$(value runs_out_of_reach < "$dir/margins.$target.out")"
    awk -v side="$side" '$1 == "run" && $3 == "band" {
      printf "reach_band_%s_run%d = %d\nreach_margin_%s_run%d_pct = %s\n", side, $2, $4, side, $2, $10 }' \
      "$dir/margins.$target.out"
  done
  figure reach_margin_pct "$(awk -v low="$(value margin_min_pct < "$dir/margins.3.6.out")" \
    -v high="$(value margin_min_pct < "$dir/margins.4.8.out")" 'BEGIN { print (low < high) ? low : high }')"
  figure reach_search_v "$search_v"
  figure reach_retried_runs "$retries"
  figure reach_restarted_runs "$restarts"
  figure reach_cpu_s "$(awk -v s="$cpu_s" 'BEGIN { printf "%.1f", s }')"
} | tee "$dir/reach.out"
