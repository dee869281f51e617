* Phase spacing and duty cycle at 4.8 GHz (filled in by benches/phases.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@
.include @KIT@
.param band_code=@BAND@
.param vctrl_dc=@VCTRL@
.param loads=@LOADS@
.param kick=@KICK@

* supplies
Vcore vdd 0 'vdd'
Vload vdd_load 0 'vdd'

* held as in the band search: re-centering path at mid-window
Rpower_down power_down 0 1k
Rvc_hold vdd vc_hold 1k
Rprecharge precharge 0 1k

* control voltage through the loop filter's series resistor and shunt capacitor
Vctrl vctrl_src 0 'vctrl_dc'
Rctrl vctrl_src vctrl '4.8k*rscale'
Cfilter vctrl 0 '0.7p*cscale'
Cvctrl vctrl 0 '0.15f*wire'

* band code through logic output impedance
Vband0 band0_src 0 'vdd*(band_code-2*floor(band_code/2))'
Vband1 band1_src 0 'vdd*(floor(band_code/2)-2*floor(band_code/4))'
Vband2 band2_src 0 'vdd*floor(band_code/4)'
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k

Xvco vdd 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 precharge vco

* The loads are left out while the oscillator's operating point is found, because the whole
* deck's operating point does not converge from zero. They are AC coupled and do not move it.
.if (loads == 1)

* phase buffers
Xphase0 vdd 0 ring0 ring4 phase0 x_phase0 x_phase4 phase_buffer
Xphase1 vdd 0 ring1 ring5 phase1 x_phase1 x_phase5 phase_buffer
Xphase2 vdd 0 ring2 ring6 phase2 x_phase2 x_phase6 phase_buffer
Xphase3 vdd 0 ring3 ring7 phase3 x_phase3 x_phase7 phase_buffer
Xphase4 vdd 0 ring4 ring0 phase4 x_phase4 x_phase0 phase_buffer
Xphase5 vdd 0 ring5 ring1 phase5 x_phase5 x_phase1 phase_buffer
Xphase6 vdd 0 ring6 ring2 phase6 x_phase6 x_phase2 phase_buffer
Xphase7 vdd 0 ring7 ring3 phase7 x_phase7 x_phase3 phase_buffer

* divider and transmit copies with their opposites, dummy pairs
Xdivbuf vdd 0 ring0 ring4 divider_in x_divbuf x_dummy4 phase_buffer
Xdummy4 vdd 0 ring4 ring0 dummy4 x_dummy4 x_divbuf phase_buffer
Xdummy1 vdd 0 ring1 ring5 dummy1 x_dummy1 x_dummy5 phase_buffer
Xdummy5 vdd 0 ring5 ring1 dummy5 x_dummy5 x_dummy1 phase_buffer
Xtx vdd 0 ring2 ring6 tx_clk x_tx x_dummy6 tx_buffer
Xdummy6 vdd 0 ring6 ring2 dummy6 x_dummy6 x_tx phase_buffer
Xdummy3 vdd 0 ring3 ring7 dummy3 x_dummy3 x_dummy7 phase_buffer
Xdummy7 vdd 0 ring7 ring3 dummy7 x_dummy7 x_dummy3 phase_buffer

* divide-by-2 into the counter's clock input
* The counter's 4-fin clock inverter is its gate capacitance here, because a whole inverter
* with nothing on its output switched in well under a picosecond and stopped the time step.
Xdiv2 vdd 0 divider_in half div2_tspc
Ccounter_clock half 0 0.4f

* dummy outputs see a receiver's gate and line
Cdummy1 dummy1 0 '1f*wire + 0.6f'
Cdummy3 dummy3 0 '1f*wire + 0.6f'
Cdummy4 dummy4 0 '1f*wire + 0.6f'
Cdummy5 dummy5 0 '1f*wire + 0.6f'
Cdummy6 dummy6 0 '1f*wire + 0.6f'
Cdummy7 dummy7 0 '1f*wire + 0.6f'

* phase lines and receivers
Cline0 phase0 0 '1f*wire'
Cline1 phase1 0 '1f*wire'
Cline2 phase2 0 '1f*wire'
Cline3 phase3 0 '1f*wire'
Cline4 phase4 0 '1f*wire'
Cline5 phase5 0 '1f*wire'
Cline6 phase6 0 '1f*wire'
Cline7 phase7 0 '1f*wire'
Xreceiver0 0 vdd_load phase0 received0 INVx2_ASAP7_75t_R
Xreceiver1 0 vdd_load phase1 received1 INVx2_ASAP7_75t_R
Xreceiver2 0 vdd_load phase2 received2 INVx2_ASAP7_75t_R
Xreceiver3 0 vdd_load phase3 received3 INVx2_ASAP7_75t_R
Xreceiver4 0 vdd_load phase4 received4 INVx2_ASAP7_75t_R
Xreceiver5 0 vdd_load phase5 received5 INVx2_ASAP7_75t_R
Xreceiver6 0 vdd_load phase6 received6 INVx2_ASAP7_75t_R
Xreceiver7 0 vdd_load phase7 received7 INVx2_ASAP7_75t_R
Cfanout0 received0 0 0.5f
Cfanout1 received1 0 0.5f
Cfanout2 received2 0 0.5f
Cfanout3 received3 0 0.5f
Cfanout4 received4 0 0.5f
Cfanout5 received5 0 0.5f
Cfanout6 received6 0 0.5f
Cfanout7 received7 0 0.5f

* transmit line and receiver
Ctx_line tx_clk 0 '2f*wire'
Xtx_receiver 0 vdd_load tx_clk tx_received BUFx4_ASAP7_75t_R
Ctx_fanout tx_received 0 0.5f

* divider nets
Cdivider_in divider_in 0 '0.15f*wire'
Chalf half 0 '0.15f*wire'

.endif

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvslow vslow 0 '0.15f*wire'
Cring0 ring0 0 '0.15f*wire'
Cring1 ring1 0 '0.15f*wire'
Cring2 ring2 0 '0.15f*wire'
Cring3 ring3 0 '0.15f*wire'
Cring4 ring4 0 '0.15f*wire'
Cring5 ring5 0 '0.15f*wire'
Cring6 ring6 0 '0.15f*wire'
Cring7 ring7 0 '0.15f*wire'

* start kick and initial state
Ikick ring4 ring0 PULSE(0 {kick} 10p 5p 5p 20p 1)
@START@

* A 1 Tohm shunt on every node lets the oscillator's operating point converge at -40 C
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
