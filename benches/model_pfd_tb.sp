* Detector reset pulse into the pump's inputs, both clocks in phase through the input stages (filled in by benches/model_blocks.sh)
.include @HEADER@
.include @NETLIST@
.include @KIT@

* supply
Vdd vdd 0 'vdd'

* 300 MHz clocks in phase through kit drivers
.param period=3.3333n
Vref ref_src 0 PULSE(0 'vdd' 0.4n 30p 30p 'period/2-30p' 'period')
Vdiv div_src 0 PULSE(0 'vdd' 0.4n 30p 30p 'period/2-30p' 'period')
Xref_driver 0 vdd ref_src ref BUFx2_ASAP7_75t_R
Xdiv_driver 0 vdd div_src div BUFx2_ASAP7_75t_R

* input stages, detector, pump and follower as in the core, output held at mid-window
Rpower_down power_down 0 1k
Xbias vdd 0 power_down vbn vbp vtail vtail_p vtail_ota bias
Venable pump_en_src 0 'vdd'
Vicp3 icp3_src 0 'vdd'
Renable pump_en_src pump_en 1k
Ricp0 icp0 0 1k
Ricp1 icp1 0 1k
Ricp2 icp2 0 1k
Ricp3 icp3_src icp3 1k
Xref_input vdd 0 ref ref_edge ref_input
Xdiv_input vdd 0 div div_edge ref_input
Xpfd vdd 0 ref_edge div_edge up dn pfd
Vout out 0 '@MID@'
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp out dummy charge_pump
Xfollow vdd 0 out dummy vbn unity_gain_amp

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvtail vtail 0 '0.15f*wire'
Cvtail_p vtail_p 0 '0.15f*wire'
Cref_edge ref_edge 0 '0.15f*wire'
Cdiv_edge div_edge 0 '0.15f*wire'
Cup up 0 '0.15f*wire'
Cdn dn 0 '0.15f*wire'
Cdummy dummy 0 '0.15f*wire'

* idle detector
* Its reset loop has a midway operating point where the solver can stall (ff_cold) or land, so
* the operating point holds the detector idle and the run releases it. The flip-flops' state and
* arm nodes are set too, or a gmin step can meet a singular matrix in them.
.ic v(up)=0 v(dn)=0 v(xpfd.reset)=0 v(xpfd.both_b)='vdd'
+ v(xpfd.xref_flop.state)='vdd' v(xpfd.xdiv_flop.state)='vdd'
+ v(xpfd.xref_flop.arm)='vdd' v(xpfd.xdiv_flop.arm)='vdd'

.options method=trap
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
