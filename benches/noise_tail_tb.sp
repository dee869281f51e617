* Ring phase-noise bench, tails and bias lines (filled in by benches/noise.sh)
.include @HEADER@
.include @NETLIST@
@EXTRA@
.param band_code=@BAND@

* supply
Vring vdd_ring 0 'vdd'

* released as in lock, with vslow held at mid-window
* The tune path's precharge shorts its filters while vc_hold is high, so the noise is taken
* with vc_hold low. vslow is held by a source, because it moves far slower than the noise band.
Rpower_down power_down 0 1k
Rvc_hold vc_hold 0 1k
Rprecharge precharge 0 1k
Vslow vslow 0 'vdd/2'

* A source alone drives vctrl, because the loop filter's noise belongs to the loop.
Vctrl vctrl 0 dc @VCTRL@ ac 1

* band code
Vband0 band0 0 'vdd*(band_code-2*floor(band_code/2))'
Vband1 band1 0 'vdd*(floor(band_code/2)-2*floor(band_code/4))'
Vband2 band2 0 'vdd*floor(band_code/4)'

Xvco vdd_ring 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge vco

* Phases at ground turn every pair off, so each tail carries its legs' current alone.
Vph0 ph0 0 0
Vph1 ph1 0 0
Vph2 ph2 0 0
Vph3 ph3 0 0
Vph4 ph4 0 0
Vph5 ph5 0 0
Vph6 ph6 0 0
Vph7 ph7 0 0

* tails held at their mean in oscillation, summed current read through 1 ohm
Vtails tails 0 @TAIL_NODE@
Vtail0 @TAIL0@ tails 0
Vtail1 @TAIL1@ tails 0
Vtail2 @TAIL2@ tails 0
Vtail3 @TAIL3@ tails 0
Hsense sense 0 Vtails 1

.options klu=0
.control
set wr_singlescale
set wr_vecnames
op
print @LINES@
noise v(sense) Vctrl dec 10 1e4 1e9 1
setplot previous
let total = onoise_spectrum
@COLUMNS@
wrdata @OUTPUT@ total @NAMES@
quit
.endc
.end
