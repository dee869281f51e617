* Blocks on vctrl as in the core: search voltage, hold path, leakage and the slow integrator (filled in by benches/model_blocks.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@

* supply
Vdd vdd 0 'vdd'

* controls through logic output impedance: band 4, icp = 8, pump steered to its dummy
* up and dn stay high. With them low as well as pump_en, the steering gates' stack nodes sit
* between two off devices and the operating point fails at ff_cold.
Rpower_down power_down 0 1k
Vhold vc_hold_src 0 'vdd'
Rhold vc_hold_src vc_hold 1k
Rprecharge precharge 0 1k
Renable pump_en 0 1k
Vupdn updn_src 0 'vdd'
Rup updn_src up 1k
Rdn updn_src dn 1k
Ricp0 icp0 0 1k
Ricp1 icp1 0 1k
Ricp2 icp2 0 1k
Vicp3 icp3_src 0 'vdd'
Ricp3 icp3_src icp3 1k
Rband0 band0 0 1k
Rband1 band1 0 1k
Vband2 band2_src 0 'vdd'
Rband2 band2_src band2 1k

* core blocks on vctrl
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp vctrl dummy charge_pump
Xfollow vdd 0 vctrl dummy vbn unity_gain_amp
Xfilter vdd 0 vctrl vsearch vc_hold loop_filter
Xsearch vdd 0 vc_hold vsearch search_voltage
Xvco vdd 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 precharge vco

* forcing sources
* Each source reaches its node through a resistor that the runs set to 1 mohm to force the node
* and to 1 Tohm to free it. The C1 source sits on the filter's internal node c1_top, for the
* hold path's resistance only.
Vctrl_force vctrl_force 0 '@MID@'
Rctrl_force vctrl_force vctrl 1T
Vslow_force vslow_force 0 '@MID@'
Rslow_force vslow_force vslow 1T
Vsearch_force vsearch_force 0 '@MID@'
Rsearch_force vsearch_force vsearch 1T
Vc1_force c1_force 0 '@MID@'
Rc1_force c1_force xfilter.c1_top 1T

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvctrl vctrl 0 '0.15f*wire'
Cdummy dummy 0 '0.15f*wire'
Cvsearch vsearch 0 '0.15f*wire'
Cvslow vslow 0 '0.15f*wire'
Cring0 ring0 0 '0.15f*wire'
Cring1 ring1 0 '0.15f*wire'
Cring2 ring2 0 '0.15f*wire'
Cring3 ring3 0 '0.15f*wire'
Cring4 ring4 0 '0.15f*wire'
Cring5 ring5 0 '0.15f*wire'
Cring6 ring6 0 '0.15f*wire'
Cring7 ring7 0 '0.15f*wire'

.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
