* Clock input stage with switched-ratio hysteresis, ahead of the detector and the lock sampler
.subckt ref_input vdd vss in out

* input inverter
* The detector times rising edges only, so the rising trip point is the one held near vdd/2. A trip
* point off centre turns a slow reference edge into a phase offset of about 7 ps per 10 mV at 300 ps.
Nin_p inverted in vdd vdd pmos_slvt l=20n nfin=5  $ with the extra leg, centres the delay change of slow edges over the corners
Nin_n inverted in vss vss nmos_slvt l=20n nfin=6  $ against the main pmos alone, puts the falling trip point about 12 mV lower

* extra pull-up leg, on while out is low
* The leg is cut once out rises, so the trip point drops under a rising edge and noise on a slow
* edge cannot cross back. A switched ratio keeps both trip points a ratio of pmos to nmos, which
* moves far less with temperature than the source-follower feedback of a six-transistor trigger.
Nextra_switch extra out vdd vdd pmos_slvt l=20n nfin=2  $ as wide as the leg, so the leg's share stays near one main fin
Nextra_p inverted in extra vdd pmos_slvt l=20n nfin=2  $ sets the hysteresis; a larger share spreads the trip point over process

* output inverter
Nout_p out inverted vdd vdd pmos_slvt l=20n nfin=3  $ about 6 ps edges into a detector flop, the sampler's input and the switch
Nout_n out inverted vss vss nmos_slvt l=20n nfin=3

Cinverted inverted vss '0.15f*wire'
Cextra extra vss '0.15f*wire'
.ends ref_input
