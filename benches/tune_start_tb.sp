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
let final_vmid = v(xvco.xtune.vmid)
let final_gate = v(xvco.xtune.gate_mid)
let final_tail = v(xvco.vtail_ring)
let final_vtune = v(xvco.vtune)
echo vmid_final_v = $&final_vmid
echo gate_final_v = $&final_gate
echo tail_final_v = $&final_tail
echo vtune_final_v = $&final_vtune

* first count after the 32-cycle wait
tran 5p 110n 0 10p uic
meas tran vmid_count find v(xvco.xtune.vmid) at=107n
meas tran gate_count find v(xvco.xtune.gate_mid) at=107n
meas tran tail_count find v(xvco.vtail_ring) at=107n
meas tran vtune_count find v(xvco.vtune) at=107n
echo vmid_count_v = $&vmid_count
echo gate_count_v = $&gate_count
echo tail_count_v = $&tail_count
echo vtune_count_v = $&vtune_count
quit
.endc
.end
