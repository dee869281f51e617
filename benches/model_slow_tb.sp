* Oscillator frequency against the slow path's vslow, band 4 at mid-window (filled in by benches/model_blocks.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@

* supplies
Vring vdd_ring 0 'vdd'
Vload vdd_load 0 'vdd'

* slow path released, vslow forced
Rpower_down power_down 0 1k
Rvc_hold vc_hold 0 1k
Rprecharge precharge 0 1k
Vslow vslow_src 0 '@SLOW@'
Rslow vslow_src vslow 1k

* control voltage through the loop filter's series resistor
Vctrl vctrl_src 0 '@MID@'
Rctrl vctrl_src vctrl '4.8k*rscale'

* band 4 through logic output impedance
Rband0 band0 0 1k
Rband1 band1 0 1k
Vband2 band2_src 0 'vdd'
Rband2 band2_src band2 1k

Xvco vdd_ring 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge vco

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvctrl vctrl 0 '0.15f*wire'
Cvslow vslow 0 '0.15f*wire'

* ring node loads
.include @LOAD@

* start kick, three stages in the 225 degree mode's pattern as the ring bench kicks band 4
Ikick0 ph4 ph0 PULSE(0 0.4m 10p 5p 5p 20p 1)
Ikick1 ph1 ph5 PULSE(0 0.4m 10p 5p 5p 20p 1)
Ikick3 ph7 ph3 PULSE(0 0.4m 10p 5p 5p 20p 1)

* A 1 Tohm shunt on every node lets the oscillator's operating point converge at -40 C
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
