#!/usr/bin/env bash
# Corner header for runs outside signoff: header.sh CORNER OUTFILE
set -euo pipefail
corner=$1
out=$2
case $corner in
  ss) model=SS; vdd=0.7; temp=25; rscale=1.2; cscale=1.2 ;;
  ff) model=FF; vdd=0.7; temp=25; rscale=0.8; cscale=0.8 ;;
  tt)      model=TT; vdd=0.70;  temp=25;  rscale=1.0; cscale=1.0 ;;
  ss_hot)  model=SS; vdd=0.665; temp=125; rscale=1.2; cscale=1.2 ;;
  ff_cold) model=FF; vdd=0.735; temp=-40; rscale=0.8; cscale=0.8 ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 2 ;;
esac
wire=${WIRE:-1}
temp=${TEMP:-$temp}
vdd=${VDD:-$vdd}
cat > "$out" <<END
* $corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_$model.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$rscale
.param cscale=$cscale
.param wire=$wire
.param vt_sigma=0.02
.param mismatch_runs=20
END
