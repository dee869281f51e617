#!/usr/bin/env bash
# Kit cells for benches, from the kit's schematic view: kitcells.sh OUTFILE
# The extracted view's milliohm wires cost ngspice four times the Newton iterations,
# so bench drivers and receivers use the CDL, with the pins in the extracted view's
# order (VSS VDD, then the signals). BSIM-CMG instances must start with N, and the
# model takes no w.
set -euo pipefail
awk 'BEGIN { IGNORECASE = 1 }
  /^\.SUBCKT/ {
    keep = ($2 ~ /^(BUFx2|BUFx4|INVx2|DFFHQNx1)_ASAP7_75t_R$/)
    if (keep) {
      pins = ""
      for (k = 3; k <= NF; k++) if ($k != "VDD" && $k != "VSS") pins = pins " " $k
      print ".subckt " $2 " VSS VDD" pins
      next
    }
  }
  /^\.ENDS/ && keep { print ".ends"; keep = 0; next }
  keep' "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl" \
  | sed -E -e 's/^M([0-9A-Za-z_]+) /N\1 /' -e 's/ [wW]=[0-9.]+n//' > "$1"
