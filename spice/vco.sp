* Oscillator with its bias, tune converter and re-centering path
.subckt vco vdd vss vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

Xbias vdd vss power_down vbn_bias vbp vtail vtail_p bias
Xrecenter vdd vss vctrl vc_hold vtail_p vtail vslow recenter
Xtune vdd vss vctrl vtail_ring vtune tune_converter
Xring vdd vss vtune band0 band1 band2 vtail_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
Xpump_reference vdd vss power_down vtail_ring vtune vbn_bias vbn pump_reference

* tail line filter
* The unit diode and the reference would otherwise modulate every tail at once. The corner
* sits near 400 kHz, where the loop still suppresses what passes.
Rtail_filter vtail vtail_ring '25k*rscale'  $ low, so its own noise stays under the diode's
Ctail_filter vtail_ring vss '16p*cscale'

* local nets
Cvtail vtail vss '0.15f*wire'
Cvtail_p vtail_p vss '0.15f*wire'
Cvtune vtune vss '0.15f*wire'
Cvbn_bias vbn_bias vss '0.15f*wire'
.ends vco
