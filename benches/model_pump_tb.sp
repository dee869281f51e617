* Charge pump currents, mismatch and output noise (filled in by benches/model_blocks.sh)
.include @HEADER@
.include @NETLIST@

* supply
Vdd vdd 0 'vdd'

* bias block as in the core
Rpower_down power_down 0 1k
Xbias vdd 0 power_down vbn vbp vtail vtail_p bias

* controls through logic output impedance, icp = 1
Vup up_src 0 0
Vdn dn_src 0 0
Venable pump_en_src 0 'vdd'
Vicp0 icp0_src 0 'vdd'
Vicp1 icp1_src 0 0
Rup up_src up 1k
Rdn dn_src dn 1k
Renable pump_en_src pump_en 1k
Ricp0 icp0_src icp0 1k
Ricp1 icp1_src icp1 1k

* pump into a held output, follower on the dummy
Vout out 0 '@MID@'
Xpump vdd 0 up dn pump_en icp0 icp1 vbn vbp out dummy charge_pump
Xfollow vdd 0 out dummy vbn unity_gain_amp

* output current as a voltage for .noise
Hsense sense 0 Vout 1
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvtail vtail 0 '0.15f*wire'
Cvtail_p vtail_p 0 '0.15f*wire'
Cup up 0 '0.15f*wire'
Cdn dn 0 '0.15f*wire'
Cdummy dummy 0 '0.15f*wire'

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
