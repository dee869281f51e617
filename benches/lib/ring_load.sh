#!/usr/bin/env bash
# Ring node loads as in the core: ring_load.sh KITCELLS OUTFILE [lumped]
# With lumped, each receiver is its gate capacitance on the line. That moves the ring's
# frequency by under 0.001 % (tt, band 4) and spares the benches the receivers' devices.
set -euo pipefail
kit=$1
lumped=${3:-}
{
  echo "* phase buffers: own phase, complement phase and two opposed copies a stage, blended in opposite pairs"
  echo ".include $kit"
  echo "* receivers with their fan-out"
  for k in 0 1 2 3; do
    j=$((k + 4))
    echo "Xbuf$k vdd_load 0 ph$k ph$j out$k x_out$k x_out$j phase_buffer"
    echo "Xbuf$j vdd_load 0 ph$j ph$k out$j x_out$j x_out$k phase_buffer"
    echo "Xcopy$k vdd_load 0 ph$k ph$j copy$k x_copy$k x_copy$j phase_buffer"
    echo "Xcopy$j vdd_load 0 ph$j ph$k copy$j x_copy$j x_copy$k phase_buffer"
    for net in out$k out$j copy$k copy$j; do
      if [ "$lumped" = lumped ]; then
        echo "Cline_$net $net 0 '1f*wire + 0.6f'"
      else
        echo "Cline_$net $net 0 '1f*wire'"
        echo "Xrx_$net 0 vdd_load $net rx_$net INVx2_ASAP7_75t_R"
        echo "Cfanout_$net rx_$net 0 0.5f"
      fi
    done
  done
  for k in 0 1 2 3 4 5 6 7; do
    echo "Cnode$k ph$k 0 '0.15f*wire'"
  done
} > "$2"
