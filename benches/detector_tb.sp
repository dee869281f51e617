* Detector through the core's input stages, reference transition swept (filled in by benches/detector.sh)
.include @HEADER@
.include @NETLIST@
.include @KIT@

* supplies
* The input stages have their own source, so their power can be read alone.
Vdd vdd 0 'vdd'
Vinput input_vdd 0 'vdd'

* reference: linear edges of transition (20 to 80 %) through a driver's output resistance and a line
* The start moves with the transition so that the source's 50 % point stays put.
.param period=3.3333333n transition=30p first=@FIRST@
Vref ref_source 0 PULSE(0 'vdd' 'first - transition/1.2' 'transition/0.6' 'transition/0.6'
+ 'period/2 - transition/0.6' 'period')
Rref_source ref_source ref_clk 200
Cref_line ref_clk 0 '1f*wire'

* divider: 30 ps edges through a kit buffer, offsets in groups of cycles
@DIV_SOURCE@
Xdiv_drive 0 vdd div_source div_clk BUFx2_ASAP7_75t_R
Cdiv_line div_clk 0 '0.15f*wire'

* input stages, detector and sampler as in the core
Xref_input input_vdd 0 ref_clk ref_edge ref_input
Xdiv_input input_vdd 0 div_clk div_edge ref_input
Xpfd vdd 0 ref_edge div_edge up dn pfd
Xsampler vdd 0 ref_edge div_edge early late lock_sampler
* receivers of the sampler's outputs
Xearly_receiver 0 vdd early early_received INVx2_ASAP7_75t_R
Xlate_receiver 0 vdd late late_received INVx2_ASAP7_75t_R

* pump and follower as in the core, output held at mid-window
Rpower_down power_down 0 1k
Xbias vdd 0 power_down vbn vbp vtail vtail_p bias
Venable pump_en_src 0 'vdd'
Renable pump_en_src pump_en 1k
Vicp3 icp3_src 0 'vdd'
Ricp3 icp3_src icp3 1k
Ricp0 icp0 0 1k
Ricp1 icp1 0 1k
Ricp2 icp2 0 1k
Vout out 0 '@MID@'
Xpump vdd 0 up dn pump_en icp0 icp1 icp2 icp3 vbn vbp out dummy charge_pump
Xfollow vdd 0 out dummy vbn unity_gain_amp

* local nets
Cref_edge ref_edge 0 '0.15f*wire'
Cdiv_edge div_edge 0 '0.15f*wire'
Cup up 0 '0.15f*wire'
Cdn dn 0 '0.15f*wire'
Cearly early 0 '0.15f*wire'
Clate late 0 '0.15f*wire'
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvtail vtail 0 '0.15f*wire'
Cvtail_p vtail_p 0 '0.15f*wire'
Cdummy dummy 0 '0.15f*wire'

* idle detector
* Its reset loop has a midway operating point, so the detector is held idle for the operating
* point and released by the run.
.ic v(up)=0 v(dn)=0 v(xpfd.reset)=0 v(xpfd.both_b)='vdd'
+ v(xpfd.xref_flop.state)='vdd' v(xpfd.xdiv_flop.state)='vdd'
+ v(xpfd.xref_flop.arm)='vdd' v(xpfd.xdiv_flop.arm)='vdd'

* Steps over 2 ps stop the detector's flops at some corners, as in the loop bench.
.options method=trap
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
