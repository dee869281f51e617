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

* divider: 30 ps edges through a kit buffer, its offset moved every cycle
@DIV_SOURCE@
Xdiv_drive 0 vdd div_source div_clk BUFx2_ASAP7_75t_R
Cdiv_line div_clk 0 '0.15f*wire'

* input stages and detector as in the core
Xref_input input_vdd 0 ref_clk ref_edge ref_input
Xdiv_input input_vdd 0 div_clk div_edge ref_input
Xpfd vdd 0 ref_edge div_edge up dn pfd

* lock sampler's input inverters and their first delay stages, the load that it puts on each net
* The whole sampler would more than double the run's CPU time, and its own bench tests it. The
* delay stages sit on vdd here rather than on the sampler's rail.
Nsampler_ref_p sampler_ref ref_edge vdd vdd pmos_slvt l=20n nfin=2
Nsampler_ref_n sampler_ref ref_edge 0 0 nmos_slvt l=20n nfin=2
Nsampler_ref_stage_p sampler_ref_stage sampler_ref vdd vdd pmos_slvt l=20n nfin=1
Nsampler_ref_stage_n sampler_ref_stage sampler_ref 0 0 nmos_slvt l=20n nfin=1
Nsampler_div_p sampler_div div_edge vdd vdd pmos_slvt l=20n nfin=2
Nsampler_div_n sampler_div div_edge 0 0 nmos_slvt l=20n nfin=2
Nsampler_div_stage_p sampler_div_stage sampler_div vdd vdd pmos_slvt l=20n nfin=1
Nsampler_div_stage_n sampler_div_stage sampler_div 0 0 nmos_slvt l=20n nfin=1

* pump's steering gates with the pump enabled, the load that the pump puts on up and dn
* The whole pump with its bias and follower would treble the run's CPU time, and its inputs see
* these gates and the inverters behind them.
Npump_up_p1 pump_up up vdd vdd pmos_rvt l=20n nfin=3
Npump_up_p2 pump_up vdd vdd vdd pmos_rvt l=20n nfin=3
Npump_up_n1 pump_up up pump_up_stack 0 nmos_rvt l=20n nfin=3
Npump_up_n2 pump_up_stack vdd 0 0 nmos_rvt l=20n nfin=3
Npump_up_inv_p pump_up_inverted pump_up vdd vdd pmos_rvt l=20n nfin=4
Npump_up_inv_n pump_up_inverted pump_up 0 0 nmos_rvt l=20n nfin=4
Npump_dn_p1 pump_dn dn vdd vdd pmos_rvt l=20n nfin=3
Npump_dn_p2 pump_dn vdd vdd vdd pmos_rvt l=20n nfin=3
Npump_dn_n1 pump_dn dn pump_dn_stack 0 nmos_rvt l=20n nfin=3
Npump_dn_n2 pump_dn_stack vdd 0 0 nmos_rvt l=20n nfin=3
Npump_dn_inv_p pump_dn_inverted pump_dn vdd vdd pmos_rvt l=20n nfin=4
Npump_dn_inv_n pump_dn_inverted pump_dn 0 0 nmos_rvt l=20n nfin=4

* local nets
Cref_edge ref_edge 0 '0.15f*wire'
Cdiv_edge div_edge 0 '0.15f*wire'
Cup up 0 '0.15f*wire'
Cdn dn 0 '0.15f*wire'
Csampler_ref sampler_ref 0 '0.15f*wire'
Csampler_div sampler_div 0 '0.15f*wire'
Csampler_ref_stage sampler_ref_stage 0 '0.15f*wire'
Csampler_div_stage sampler_div_stage 0 '0.15f*wire'
Cpump_up pump_up 0 '0.15f*wire'
Cpump_dn pump_dn 0 '0.15f*wire'
Cpump_up_stack pump_up_stack 0 '0.15f*wire'
Cpump_dn_stack pump_dn_stack 0 '0.15f*wire'
Cpump_up_inverted pump_up_inverted 0 '0.15f*wire'
Cpump_dn_inverted pump_dn_inverted 0 '0.15f*wire'

* idle detector
* Its reset loop has a midway operating point, so the detector is held idle for the operating
* point and released by the run.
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
