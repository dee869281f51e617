* Oscillator with its bias, tune converter and re-centering path
.subckt vco vdd vss vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge

Xbias vdd vss power_down vbn_bias vbp vtail vtail_p vtail_ota bias
Xrecenter vdd vss vctrl vc_hold vtail_p vtail_ota vtail vslow recenter
Xtune vdd vss vctrl vc_hold vtail_ring vtune precharge tune_converter
Xring vdd vss vtune band0 band1 band2 vtail_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
Xpump_reference vdd vss power_down vtail_ring vtune vbn_bias vbn pump_reference

* tail line filter
* The unit diode and the reference would otherwise modulate every tail at once. The corner
* sits near 400 kHz, where the loop still suppresses what passes.
Rtail_filter vtail vtail_ring '25k*rscale'  $ its noise, like the diode's, stays below the corner, where the loop suppresses it
Ctail_filter vtail_ring vss '16p*cscale'

* tail line precharge
* The unit diode alone charges Ctail_filter too slowly for the hold. While precharge is high five
* copies of the tail output and their share of unit diodes join it, and while vc_hold is high
* Rtail_filter is shorted. Precharge falls 12 cycles before the band count, so the count reads
* the line on the unit diode alone, as in lock, and the copies' mismatch does not reach it.
* The copies' gates are switched, so each keeps the Vds of the device it copies, and the source
* copy also has a drain switch, because its idle lvt fins would leak into the line at 125 C.
Nhold_n_p vc_hold_n vc_hold vdd vdd pmos_rvt l=20n nfin=4  $ drives the bypass's 128 pmos fins
Nhold_n_n vc_hold_n vc_hold vss vss nmos_rvt l=20n nfin=4
Nprecharge_n_p precharge_n precharge vdd vdd pmos_rvt l=20n nfin=4  $ drives about 150 switch fins
Nprecharge_n_n precharge_n precharge vss vss nmos_rvt l=20n nfin=4
Npre_source pre_source pre_source_gate pre_source_s vdd pmos_lvt l=40n nfin=560  $ 5 times Ntail_out: the line slews 10 mV/ns at ss_hot
Rpre_source vdd pre_source_s '200*rscale'  $ Ntail_out's resistor over 5
Npre_source_drain vtail precharge_n pre_source vdd pmos_slvt l=20n nfin=128  $ 5 mV at full current
Npre_source_on_n vtail_p precharge pre_source_gate vss nmos_lvt l=20n nfin=8  $ gate switches carry no current: sized for speed only
Npre_source_on_p vtail_p precharge_n pre_source_gate vdd pmos_lvt l=20n nfin=8
Npre_source_off pre_source_gate precharge vdd vdd pmos_lvt l=20n nfin=2
Npre_diode vtail pre_diode_gate pre_diode_s vss nmos_rvt l=40n nfin=229  $ trimmed so ring current in the hold is within 0.7 % of lock
Rpre_diode pre_diode_s vss '314*rscale'  $ the tail legs' 72 kohm over the fin count
Npre_diode_on_n vtail precharge pre_diode_gate vss nmos_lvt l=20n nfin=8
Npre_diode_on_p vtail precharge_n pre_diode_gate vdd pmos_lvt l=20n nfin=8
Npre_diode_off pre_diode_gate precharge_n vss vss nmos_lvt l=20n nfin=2
Npre_bypass_n vtail vc_hold vtail_ring vss nmos_lvt l=20n nfin=128  $ small against the copies' own 1/gm at mid-rail
Npre_bypass_p vtail vc_hold_n vtail_ring vdd pmos_lvt l=20n nfin=128

* local nets
Cvtail vtail vss '0.15f*wire'
Cvtail_p vtail_p vss '0.15f*wire'
Cvtail_ota vtail_ota vss '0.15f*wire'
Cvtune vtune vss '0.15f*wire'
Cvc_hold_n vc_hold_n vss '0.15f*wire'
Cprecharge_n precharge_n vss '0.15f*wire'
Cpre_source pre_source vss '0.15f*wire'
Cpre_source_gate pre_source_gate vss '0.15f*wire'
Cpre_diode_gate pre_diode_gate vss '0.15f*wire'
Cpre_diode_s pre_diode_s vss '0.15f*wire'
Cpre_source_s pre_source_s vss '0.15f*wire'
Cvbn_bias vbn_bias vss '0.15f*wire'
.ends vco
