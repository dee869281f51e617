# Shared shell helpers for the command benches

die() {
  echo "$(basename "$0"): $*" >&2
  exit 1
}

# ngspice can exit 0 after an abort, or carry on after a failed operating point, so the log is
# read as well. grep reads the whole log without -q: under pipefail an early exit of grep -q
# ends the awk with SIGPIPE, and the pipeline then reads as no match.
run_ngspice() {
  local deck=$1 log=$2
  ngspice -b "$deck" > "$log" 2>&1 || die "ngspice failed on $deck (see $log)"
  if unrecovered "$log" | grep -E -i "$ngspice_failures" > /dev/null; then
    die "ngspice reported an error on $deck (see $log)"
  fi
}

# side_by_side COUNT COMMAND... runs each COMMAND, a quoted command line, COUNT at a time, and
# fails when any of them fails
# Each run is one single-threaded ngspice or a bench of them, so COUNT bounds the cores taken.
# The subshell waits for its own runs only, never for the caller's other jobs.
side_by_side() (
  count=$1 running=0 status=0
  shift
  for command in "$@"; do
    if (( running >= count )); then
      wait -n || status=1
      running=$((running - 1))
    fi
    eval "$command" &
    running=$((running + 1))
  done
  while (( running > 0 )); do
    wait -n || status=1
    running=$((running - 1))
  done
  exit $status
)

# stop_tree PID ends a process and every process under it
stop_tree() {
  local child
  for child in $(pgrep -P "$1" || true); do stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}

# unrecovered LOG: the log without the singular-matrix warnings that gmin or source stepping
# met and got past, which the kit's thermal nodes give on the way to an operating point
unrecovered() {
  awk 'tolower($0) ~ /starting (dynamic gmin|source) stepping/ { stepping = 1; held = ""; print; next }
    stepping && tolower($0) ~ /warning: singular matrix/ { held = held $0 "\n"; next }
    stepping && tolower($0) ~ /stepping completed/ { stepping = 0; held = ""; print; next }
    stepping && tolower($0) ~ /stepping failed/ { stepping = 0; printf "%s", held; held = ""; print; next }
    { print }
    END { printf "%s", held }' "$1"
}

ngspice_failures="simulation\(s\) aborted|timestep too small|interrupted due to error|^error|singular matrix"
ngspice_failures+="|no such command|measure .* failed|dc solution failed|op failed|operating point could not"
ngspice_failures+="|transient solution failed"

# Run folder: signoff provides SPICE_USERINIT_DIR; by hand we write our own .spiceinit.
prepare_folder() {
  local folder=$1
  mkdir -p "$folder"
  if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
    bash "$ROOT/benches/lib/spiceinit.sh" "$folder"
  fi
}

# mismatch_settings HEADER sets vdd, vt_sigma, runs and seed_base from the corner header
# Run k of 1 to mismatch_runs draws with seed k + 1000 * SIGNOFF_SEED (0 by hand).
mismatch_settings() {
  local name
  for name in vdd vt_sigma mismatch_runs; do
    printf -v "$name" '%s' "$(sed -n -E "s/^\.param +$name *= *([0-9.eE+-]+).*/\1/p" "$1" | head -1)"
  done
  runs=$mismatch_runs
  [ -n "$vdd" ] && [ -n "$vt_sigma" ] && [ -n "$runs" ] || die "$1 lacks vdd, vt_sigma or mismatch_runs"
  seed_base=${SIGNOFF_SEED:-0}
  [[ $seed_base =~ ^[0-9]+$ ]] || die "SIGNOFF_SEED must be a whole number, got '$seed_base'"
}

# cpu_now [FOLDER] sets cpu to the CPU seconds of every finished child of this shell, through
# FOLDER/cpu.times ($dir by default). Call it directly, never in a command substitution, whose
# subshell has no children of its own.
cpu_now() {
  local file=${1:-$dir}/cpu.times
  times > "$file"
  cpu=$(awk 'NR == 2 { for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); total += part[1] * 60 + part[2] } printf "%.2f", total }' "$file")
}

# figure NAME VALUE prints one judged line
# A value that is empty or not a number stops the bench, so that a failed measurement never
# reaches the rows as a blank line.
figure() {
  [[ $2 =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || die "figure $1 is not a number: '$2'"
  printf '%s = %s\n' "$1" "$2"
}

# value NAME < measure output
value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }'
}

# stopped LOG: true when a signoff sim log shows a bench that gave no figures, or no row at all.
# signoff sim also exits 1 when a row is only missed, which is a result and not a stop.
stopped() {
  grep -q -E '^row .*, not measured:' "$1" || ! grep -q '^row ' "$1"
}

# on_every_corner FUNCTION runs FUNCTION CORNER at tt, ss_hot and ff_cold side by side
on_every_corner() {
  local corner pid status=0
  local pids=()
  for corner in tt ss_hot ff_cold; do
    "$1" "$corner" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  return $status
}
