* PFD testbench: up minus down width against phase offset, reset pulse
.include header.sp
.include kit.sp
.include spice/pfd.sp

.param period=3.3333n offset=0
Vsupply vdd 0 'vdd'
Vref ref_src 0 PULSE(0 'vdd' 1n 30p 30p 'period/2-30p' 'period')
Vdiv div_src 0 PULSE(0 'vdd' '1n+offset' 30p 30p 'period/2-30p' 'period')
Xref_buffer 0 vdd ref_src ref BUFx2_ASAP7_75t_R
Xdiv_buffer 0 vdd div_src div BUFx2_ASAP7_75t_R
Xpfd vdd 0 ref div up dn pfd
Xup_load 0 vdd up up_load INVx2_ASAP7_75t_R
Xdn_load 0 vdd dn dn_load INVx2_ASAP7_75t_R

.options method=trap
.control
set wr_singlescale
set wr_vecnames
op
let half = v(vdd)/2
let supply = v(vdd)
set level = "$&half"
set supply = "$&supply"
echo "offset_ps width_difference_ps up_width_ps dn_width_ps"

foreach offset_value -200e-12 -50e-12 -20e-12 -10e-12 -5e-12 -2e-12 0 2e-12 5e-12 10e-12 20e-12 50e-12 200e-12
  alterparam offset = $offset_value
  reset
  tran 1p 14.5n 0 2p
  let difference = v(up) - v(dn)
  meas tran area integ difference from=4.3333n to=14.3333n
  let width = area/$supply/3*1e12
  meas tran up_pulse trig v(up) val=$level td=7n rise=1 targ v(up) val=$level td=7n fall=1
  meas tran dn_pulse trig v(dn) val=$level td=7n rise=1 targ v(dn) val=$level td=7n fall=1
  let up_width = up_pulse*1e12
  let dn_width = dn_pulse*1e12
  echo "result $offset_value $&width $&up_width $&dn_width"
  if $offset_value = 0
    wrdata pfd_zero.txt v(ref) v(div) v(up) v(dn) v(xpfd.reset)
  end
end
.endc
.end
