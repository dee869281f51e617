* Cold start of the tune path in the hold (run by benches/tune_start.sh)
.include header.sp
.include netlist.sp

* supply and hold rise together from 0 V, band 7 and vctrl at mid-window
Vring vdd_ring 0 dc 'vdd' pwl(0 0 1n 'vdd')
Vhold vc_hold 0 dc 'vdd' pwl(0 0 1n 'vdd')
Vpower_down power_down 0 0
Vctrl vctrl 0 'vdd/2'
Vband0 band0 0 'vdd'
Vband1 band1 0 'vdd'
Vband2 band2 0 'vdd'

Xvco vdd_ring 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco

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

* first count after the 32-cycle wait
tran 5p 110n 0 10p uic
meas tran vmid_count find v(xvco.xtune.vmid) at=107n
meas tran gate_count find v(xvco.xtune.gate_mid) at=107n
meas tran tail_count find v(xvco.vtail_ring) at=107n
meas tran vtune_count find v(xvco.vtune) at=107n
meas tran vslow_count find v(vslow) at=107n
print vmid_count gate_count tail_count vtune_count vslow_count
quit
.endc
.end
