#!/usr/bin/env bash
# Search voltage of the built block at the corner, as vctrl holds it through the loop filter's
# switches: search_voltage.sh FOLDER
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$ROOT/benches/lib/common.sh"

header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
dir=${1:?usage: search_voltage.sh FOLDER}
prepare_folder "$dir"
dir=$(cd "$dir" && pwd)

# blocks the netlist leaves out
extra=""
for block in loop_filter search_voltage; do
  if ! grep -qiE "^\.subckt +$block " "$netlist"; then
    extra+=".include $ROOT/spice/$block.sp"$'\n'
  fi
done

sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" "$ROOT/benches/search_voltage_tb.sp" \
  | awk -v extra="$extra" '$0 == "@EXTRA@" { printf "%s", extra; next } { print }' > "$dir/search_voltage.sp"
run_ngspice "$dir/search_voltage.sp" "$dir/search_voltage.log"

search_v=$(value search_v < "$dir/search_voltage.log") || die "no search voltage in $dir/search_voltage.log"
divider_v=$(value search_divider_v < "$dir/search_voltage.log") || die "no divider voltage in $dir/search_voltage.log"
figure search_v "$(awk -v v="$search_v" 'BEGIN { printf "%.4f", v }')"
figure search_divider_v "$(awk -v v="$divider_v" 'BEGIN { printf "%.4f", v }')"
