* Ring phase spacing under the divider, transmit and dummy buffer loads (filled in by benches/phase_loads.sh)
.include header.sp
.include netlist.sp
.include kit.sp
.param band_code=@BAND@
.param vctrl_dc=@VCTRL@
.param buffers=@BUFFERS@
.param copies=@COPIES@
.param dummies=@DUMMIES@
.param kick=@KICK@

* supplies
Vring vdd_ring 0 'vdd'
Vload vdd_load 0 'vdd'

* held as in the band search: re-centering path at mid-window
Rpower_down power_down 0 1k
Rvc_hold vdd_ring vc_hold 1k
Rprecharge precharge 0 1k

* control voltage through the loop filter's series resistor
Vctrl vctrl_src 0 'vctrl_dc'
Rctrl vctrl_src vctrl '4.8k*rscale'

* band code through logic output impedance
Vband0 band0_src 0 'vdd*(band_code-2*floor(band_code/2))'
Vband1 band1_src 0 'vdd*(floor(band_code/2)-2*floor(band_code/4))'
Vband2 band2_src 0 'vdd*floor(band_code/4)'
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k

Xvco vdd_ring 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge vco

* phase buffers, lines and receivers
.if (buffers == 1)
Xphase0 vdd_load 0 ph0 ph4 out0 x_phase0 x_phase4 phase_buffer
Xphase1 vdd_load 0 ph1 ph5 out1 x_phase1 x_phase5 phase_buffer
Xphase2 vdd_load 0 ph2 ph6 out2 x_phase2 x_phase6 phase_buffer
Xphase3 vdd_load 0 ph3 ph7 out3 x_phase3 x_phase7 phase_buffer
Xphase4 vdd_load 0 ph4 ph0 out4 x_phase4 x_phase0 phase_buffer
Xphase5 vdd_load 0 ph5 ph1 out5 x_phase5 x_phase1 phase_buffer
Xphase6 vdd_load 0 ph6 ph2 out6 x_phase6 x_phase2 phase_buffer
Xphase7 vdd_load 0 ph7 ph3 out7 x_phase7 x_phase3 phase_buffer
Cline0 out0 0 '1f*wire'
Cline1 out1 0 '1f*wire'
Cline2 out2 0 '1f*wire'
Cline3 out3 0 '1f*wire'
Cline4 out4 0 '1f*wire'
Cline5 out5 0 '1f*wire'
Cline6 out6 0 '1f*wire'
Cline7 out7 0 '1f*wire'
Xreceiver0 0 vdd_load out0 received0 INVx2_ASAP7_75t_R
Xreceiver1 0 vdd_load out1 received1 INVx2_ASAP7_75t_R
Xreceiver2 0 vdd_load out2 received2 INVx2_ASAP7_75t_R
Xreceiver3 0 vdd_load out3 received3 INVx2_ASAP7_75t_R
Xreceiver4 0 vdd_load out4 received4 INVx2_ASAP7_75t_R
Xreceiver5 0 vdd_load out5 received5 INVx2_ASAP7_75t_R
Xreceiver6 0 vdd_load out6 received6 INVx2_ASAP7_75t_R
Xreceiver7 0 vdd_load out7 received7 INVx2_ASAP7_75t_R
Cfanout0 received0 0 0.5f
Cfanout1 received1 0 0.5f
Cfanout2 received2 0 0.5f
Cfanout3 received3 0 0.5f
Cfanout4 received4 0 0.5f
Cfanout5 received5 0 0.5f
Cfanout6 received6 0 0.5f
Cfanout7 received7 0 0.5f
.endif

* divider copy on stage 0 and transmit buffer on stage 2, each coupled to its opposite
.if (copies == 1)
Xdivider_buffer vdd_load 0 ph0 ph4 divider_in x_divider x_dummy4 phase_buffer
Xdummy4 vdd_load 0 ph4 ph0 dummy4 x_dummy4 x_divider phase_buffer
Cdummy4 dummy4 0 '1f*wire + 0.6f'
Xdiv2 vdd_load 0 divider_in half div2_tspc
Xcount vdd_load 0 half ratio0 ratio1 div_clk counter678
Vratio0 ratio0_src 0 0
Vratio1 ratio1_src 0 'vdd'
Rratio0 ratio0_src ratio0 1k
Rratio1 ratio1_src ratio1 1k
Cdivider_in divider_in 0 '0.15f*wire'
Chalf half 0 '0.15f*wire'
Cdiv_clk div_clk 0 '0.15f*wire'
Xtx vdd_load 0 ph2 ph6 tx_clk x_tx x_dummy6 tx_buffer
Xdummy6 vdd_load 0 ph6 ph2 dummy6 x_dummy6 x_tx phase_buffer
Cdummy6 dummy6 0 '1f*wire + 0.6f'
Ctx_line tx_clk 0 '2f*wire'
Xtx_receiver 0 vdd_load tx_clk tx_received BUFx4_ASAP7_75t_R
Ctx_fanout tx_received 0 0.5f
.endif

* coupled dummy pairs on stages 1 and 3, each loaded by a receiver's gate and line
.if (dummies == 1)
Xdummy1 vdd_load 0 ph1 ph5 dummy1 x_dummy1 x_dummy5 phase_buffer
Xdummy5 vdd_load 0 ph5 ph1 dummy5 x_dummy5 x_dummy1 phase_buffer
Xdummy3 vdd_load 0 ph3 ph7 dummy3 x_dummy3 x_dummy7 phase_buffer
Xdummy7 vdd_load 0 ph7 ph3 dummy7 x_dummy7 x_dummy3 phase_buffer
Cdummy1 dummy1 0 '1f*wire + 0.6f'
Cdummy3 dummy3 0 '1f*wire + 0.6f'
Cdummy5 dummy5 0 '1f*wire + 0.6f'
Cdummy7 dummy7 0 '1f*wire + 0.6f'
.endif

* ring node wires
Cnode0 ph0 0 '0.15f*wire'
Cnode1 ph1 0 '0.15f*wire'
Cnode2 ph2 0 '0.15f*wire'
Cnode3 ph3 0 '0.15f*wire'
Cnode4 ph4 0 '0.15f*wire'
Cnode5 ph5 0 '0.15f*wire'
Cnode6 ph6 0 '0.15f*wire'
Cnode7 ph7 0 '0.15f*wire'
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvslow vslow 0 '0.15f*wire'

* start kick and initial state
Ikick ph4 ph0 PULSE(0 {kick} 10p 5p 5p 20p 1)
@START@

* A 1 Tohm shunt on every node lets the oscillator's operating point converge at -40 C
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUN@
quit
.endc
.end
