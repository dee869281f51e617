* Ring tuning bench, one band (filled in by benches/ring.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@
.param band_code=@BAND@
.param vctrl_dc=0.45

* supplies
Vring vdd_ring 0 dc 'vdd' @RING_STEP@
Vload vdd_load 0 'vdd'

* held as in the band count: re-centering path at mid-window, tune path's copies off
Rpower_down power_down 0 1k
Vhold hold_src 0 dc 'vdd' @HOLD_STEP@
Rvc_hold hold_src vc_hold 1k
Rprecharge precharge 0 1k

* control voltage through the loop filter's series resistor
Vctrl vctrl_src 0 dc 'vctrl_dc' ac 1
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
@KICK@

* A 1 Tohm shunt on every node lets the oscillator's operating point converge at -40 C
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
