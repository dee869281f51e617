* Ring phase-noise bench, oscillator runs (filled in by benches/noise.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@
.param band_code=@BAND@
.param vctrl_dc=@VCTRL@
.param kick_current=0
.param tail_step=0

* supplies
Vring vdd_ring 0 'vdd'
Vload vdd_load 0 'vdd'

* released as in lock, with vslow held at mid-window
* The tune path's precharge shorts its filters while vc_hold is high, so the noise is taken
* with vc_hold low. vslow is held by a source, because it moves far slower than the noise band.
Rpower_down power_down 0 1k
Rvc_hold vc_hold 0 1k
Rprecharge precharge 0 1k
Vslow vslow 0 'vdd/2'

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

* ring node loads
.include @LOAD@

* start kick
Istart ph4 ph0 PULSE(0 0.4m 10p 5p 5p 20p 1)

* charge kicks into ph0 and out of ph4, and back again one spacing later
* The plain run keeps the sources at zero, so both runs share their breakpoints.
Ikick_in ph4 ph0 PULSE(0 'kick_current' @KICK_FIRST@ 1p 1p 1p '2*@KICK_SPACING@')
Ikick_out ph0 ph4 PULSE(0 'kick_current' '@KICK_FIRST@+@KICK_SPACING@' 1p 1p 1p '2*@KICK_SPACING@')

* extra tail current in every stage
Itail_step0 @TAIL0@ 0 'tail_step'
Itail_step1 @TAIL1@ 0 'tail_step'
Itail_step2 @TAIL2@ 0 'tail_step'
Itail_step3 @TAIL3@ 0 'tail_step'

* A 1 Tohm shunt on every node lets the oscillator's operating point converge at -40 C
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
