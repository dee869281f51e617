* Charge pump currents, mismatch and output noise with the oscillator's pump reference (filled in by benches/model_blocks.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@
.param band_code=4

* supply
Vdd vdd 0 'vdd'

* controls through logic output impedance, icp = 8
Rpower_down power_down 0 1k
Vhold vc_hold_src 0 'vdd'
Rhold vc_hold_src vc_hold 1k
Rprecharge precharge 0 1k
Vup up_src 0 0
Vdn dn_src 0 0
Venable pump_en_src 0 'vdd'
Vicp3 icp3_src 0 'vdd'
Rup up_src up 1k
Rdn dn_src dn 1k
Renable pump_en_src pump_en 1k
Ricp0 icp0 0 1k
Ricp1 icp1 0 1k
Ricp2 icp2 0 1k
Ricp3 icp3_src icp3 1k
Vband0 band0_src 0 'vdd*(band_code-2*floor(band_code/2))'
Vband1 band1_src 0 'vdd*(floor(band_code/2)-2*floor(band_code/4))'
Vband2 band2_src 0 'vdd*floor(band_code/4)'
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k

* pump into a held vctrl, follower on the dummy
* The held output is the oscillator's vctrl as well, so the pump current follows the tune path.
Vout out 0 '@MID@'
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp out dummy charge_pump
Xfollow vdd 0 out dummy vbn unity_gain_amp
Xvco vdd 0 out vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 precharge vco

* output current as a voltage for .noise
Hsense sense 0 Vout 1
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cup up 0 '0.15f*wire'
Cdn dn 0 '0.15f*wire'
Cdummy dummy 0 '0.15f*wire'
Cvslow vslow 0 '0.15f*wire'

* ring held at its balance point
* The pump reference reads only the ring's gate lines, so tying each output pair changes no pump
* current. A free ring needs gmin stepping at every operating point and fails some at ff_cold.
Rtie0 ring0 ring4 1
Rtie1 ring1 ring5 1
Rtie2 ring2 ring6 1
Rtie3 ring3 ring7 1

* KLU breaks .noise
.options klu=0

* A 1 Tohm shunt on every node: without it one mismatch seed's operating point fails to converge
* at ff_cold. It adds under 1 pA at any node.
.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
