* Clock input stage with switched-ratio hysteresis, ahead of the detector and the lock sampler
.subckt ref_input vdd vss in out

* input inverter
* The rising trip point sits within a few mV of vdd/2 with the extra leg on, because the detector
* is timed on rising edges and a trip point off centre turns a slow edge into a phase offset.
Nin_p inverted in vdd vdd pmos_slvt l=20n nfin=4  $ with the extra leg, centres the slow edge's delay over the corners
Nin_n inverted in vss vss nmos_slvt l=20n nfin=5  $ alone against the main pmos, drops the falling trip point about 14 mV

* extra pull-up leg, on while out is low
* The leg is cut as soon as out rises, so the trip point falls under a rising edge and noise on a
* slow edge cannot cross back. A ratio switch instead of a source-follower feedback keeps the trip
* point a ratio of pmos to nmos, which moves little with temperature and supply.
Nextra_switch extra out vdd vdd pmos_slvt l=20n nfin=2  $ in series with the leg, as wide so the leg's share stays near 2 fins
Nextra_p inverted in extra vdd pmos_slvt l=20n nfin=2  $ sets the hysteresis; a larger share widens it but spreads the trip point over process

* output inverter
Nout_p out inverted vdd vdd pmos_slvt l=20n nfin=3  $ about 6 ps edges into a detector flop, the sampler's input and the switch
Nout_n out inverted vss vss nmos_slvt l=20n nfin=3

Cinverted inverted vss '0.15f*wire'
Cextra extra vss '0.15f*wire'
.ends ref_input
