#!/usr/bin/env bash
# Reference edges as a PWL source line
# ref_source.sh NAME NODE VDD FIRST_EDGE_S CYCLES [STEP_AT_S STEP_PS] [FSTEP_AT_S FSTEP_PPM]
set -euo pipefail
awk -v name="$1" -v node="$2" -v vdd="$3" -v first="$4" -v cycles="$5" \
    -v step_at="${6:-1}" -v step_ps="${7:-0}" -v fstep_at="${8:-1}" -v fstep_ppm="${9:-0}" 'BEGIN {
  period = 1 / 300e6
  edge = 30e-12
  printf "%s %s 0 pwl(0 0\n", name, node
  t = first
  for (k = 0; k < cycles; k++) {
    shift = (t >= step_at) ? step_ps * 1e-12 : 0
    p = (t >= fstep_at) ? period / (1 + fstep_ppm * 1e-6) : period
    rise = t + shift
    printf "+ %.6e 0 %.6e %s %.6e %s %.6e 0\n", rise - edge / 2, rise + edge / 2, vdd, rise + p / 2 - edge / 2, vdd, rise + p / 2 + edge / 2
    t += p
  }
  printf "+ )\n"
}'
