#!/usr/bin/env bash
# Datasheet plots: make_plots.sh RUNS [FULL]
# RUNS holds ring/CORNER/tuning.csv, model/tt and loop/tt/settle.dat, as signoff leaves them.
# FULL is the folder of a whole transistor settling run (make loop-full), with full.dat; without
# it only the tuning curves and the phase noise are drawn.
set -euo pipefail
runs=${1:?usage: make_plots.sh RUNS [FULL]}
full=${2:-}
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
measure=$here/../../build/bin/tisane-measure

# tuning curves
for corner in tt ss_hot ff_cold; do
  awk -F, 'NR > 1 { print $1, $2, $3 }' "$runs/ring/$corner/tuning.csv" > "$work/tuning_$corner.dat"
done

gnuplot <<GNUPLOT
set terminal pngcairo size 900,420 font ",10" noenhanced
set grid
set output "$here/tuning.png"
set multiplot layout 1,3 title "Ring tuning curves, eight bands, vslow at mid-window (schematic, ring bench)"
set xlabel "vctrl (V)"
set ylabel "output frequency (GHz)"
set yrange [1.8:8.6]
set key top left font ",8"
do for [corner in "tt ss_hot ff_cold"] {
  set title corner
  plot for [band=0:7] sprintf("$work/tuning_%s.dat", corner) using 2:(\$1 == band ? \$3 : 1/0) \
    with linespoints pt 7 ps 0.4 title sprintf("band %d", band)
  unset key
}
unset multiplot
GNUPLOT
# phase noise by source at tt, from the model bench
# The ring's own curves are free-running; the rest are at the output, shaped by the loop.
model_run=$runs/model/tt
if [ -s "$model_run/noise_by_source.csv" ]; then
  awk -F, 'NR > 1 { print $1, $2, $3, $4, $5 }' "$model_run/noise_by_source.csv" > "$work/closed.dat"
  awk '/^table ring_noise/ { keep = 1; next } keep && $1 == "end" { keep = 0 } keep && $1 ~ /^[0-9]/ { print }' \
    "$model_run/model.params" > "$work/ring.dat"
  [ -s "$work/closed.dat" ] && [ -s "$work/ring.dat" ] || { echo "make_plots.sh: no noise tables in $model_run" >&2; exit 1; }
  gnuplot <<GNUPLOT
set terminal pngcairo size 900,480 font ",10" noenhanced
set grid
set output "$here/phase_noise.png"
set title "Phase noise at 4.8 GHz by source, tt (model, from the ISF and .noise; buffers, divider and detector left out)"
set logscale x
set format x "%.0e"
set xlabel "offset (Hz)"
set ylabel "dBc/Hz"
set xrange [1e5:1.5e8]
set key bottom left font ",8"
plot "$work/closed.dat" using 1:2 with lines lw 2 title "locked output, total", \
     "$work/closed.dat" using 1:3 with lines lw 1.5 title "locked: ring", \
     "$work/closed.dat" using 1:4 with lines lw 1.5 title "locked: pump", \
     "$work/closed.dat" using 1:5 with lines lw 1.5 title "locked: filter resistor", \
     "$work/ring.dat" using 1:2 with lines dt 2 title "free ring, total", \
     "$work/ring.dat" using 1:3 with lines dt 3 title "free ring: thermal", \
     "$work/ring.dat" using 1:4 with lines dt 3 title "free ring: flicker", \
     "$work/ring.dat" using 1:5 with lines dt 3 title "free ring: tail legs", \
     "$work/ring.dat" using 1:6 with lines dt 3 title "free ring: bias and tail line"
GNUPLOT
fi
[ -n "$full" ] || exit 0

# lock transient of the settling run
"$measure" phase "$runs/loop/tt/settle.dat" 'v(ref)' 'v(div)' --level 0.35 --list \
  | awk '$1 == "edge" { print $3, $4 }' > "$work/settle_tt.dat"
"$measure" phase "$full/full.dat" 'v(ref)' 'v(div_clk)' --level 0.35 --list \
  | awk '$1 == "edge" { print $3, $4 }' > "$work/full_tt.dat"

gnuplot <<GNUPLOT
set terminal pngcairo size 900,420 font ",10" noenhanced
set grid

set output "$here/lock_transient.png"
set title "Lock transient at tt: 50 ps reference phase step, then a 0.25 % frequency step 200 ns later (schematic)"
set xlabel "time (ns)"
set ylabel "divider minus reference (ps)"
set yrange [*:*]
set key top right
plot "$work/settle_tt.dat" using 1:2 with linespoints pt 7 ps 0.4 title "loop bench settling run, fitted oscillator", \
     "$work/full_tt.dat" using 1:2 with linespoints pt 6 ps 0.4 title "whole transistor loop, phase step only (make loop-full)"
GNUPLOT
