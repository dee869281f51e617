* Cold start of the tune path in the hold (filled in by benches/tune_start.sh)
.include header.sp
.include netlist.sp

* supply, hold and precharge rise together from 0 V, band 7 and vctrl at mid-window
* Precharge falls at the logic's cycle and the line settles on the unit diode for the count.
Vring vdd_ring 0 dc 'vdd' pwl(0 0 1n 'vdd')
Vhold vc_hold 0 dc 'vdd' pwl(0 0 1n 'vdd')
Vprecharge precharge 0 dc 0 pwl(0 0 1n 'vdd' @PRECHARGE_FALL@ 'vdd' '@PRECHARGE_FALL@ + 30p' 0)
Vpower_down power_down 0 0
Vctrl vctrl 0 'vdd/2'
Vband0 band0 0 'vdd'
Vband1 band1 0 'vdd'
Vband2 band2 0 'vdd'

Xvco vdd_ring 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge vco

* Gear, because trap stops on the bias's power-down inverter while the supply ramps
.options method=gear rshunt=1e12
.control
op
let vmid_final = v(xvco.xtune.vmid)
let gate_final = v(xvco.xtune.gate_mid)
let tail_final = v(xvco.vtail_ring)
let vtune_final = v(xvco.vtune)
let vslow_final = v(vslow)
print vmid_final gate_final tail_final vtune_final vslow_final

tran 5p @COUNT_END@ 0 10p uic

* precharge's fall
meas tran vmid_fall find v(xvco.xtune.vmid) at=@PRECHARGE_FALL@
meas tran gate_fall find v(xvco.xtune.gate_mid) at=@PRECHARGE_FALL@
meas tran tail_fall find v(xvco.vtail_ring) at=@PRECHARGE_FALL@
meas tran vtune_fall find v(xvco.vtune) at=@PRECHARGE_FALL@
meas tran vslow_fall find v(vslow) at=@PRECHARGE_FALL@
print vmid_fall gate_fall tail_fall vtune_fall vslow_fall

* start of the first count
meas tran vmid_count find v(xvco.xtune.vmid) at=@FIRST_COUNT@
meas tran gate_count find v(xvco.xtune.gate_mid) at=@FIRST_COUNT@
meas tran tail_count find v(xvco.vtail_ring) at=@FIRST_COUNT@
meas tran vtune_count find v(xvco.vtune) at=@FIRST_COUNT@
meas tran vslow_count find v(vslow) at=@FIRST_COUNT@
print vmid_count gate_count tail_count vtune_count vslow_count

* average over the first count
meas tran vmid_window avg v(xvco.xtune.vmid) from=@FIRST_COUNT@ to=@COUNT_END@
meas tran gate_window avg v(xvco.xtune.gate_mid) from=@FIRST_COUNT@ to=@COUNT_END@
meas tran tail_window avg v(xvco.vtail_ring) from=@FIRST_COUNT@ to=@COUNT_END@
meas tran vtune_window avg v(xvco.vtune) from=@FIRST_COUNT@ to=@COUNT_END@
meas tran vslow_window avg v(vslow) from=@FIRST_COUNT@ to=@COUNT_END@
print vmid_window gate_window tail_window vtune_window vslow_window
quit
.endc
.end
