* Phase buffer, ring tap pair to CMOS phase, coupled to the buffer of the opposite phase
.subckt phase_buffer vdd vss inp inn out opposite

* input coupling
* The pair is AC coupled and its gates sit at its own trip point, so the ring common mode can move freely.
Ccp inp gp '48f*cscale'  $ sets the ring load with the pair's gates, about a fifth of a ring node
Ccn inn gn '48f*cscale'
Rgp gp bias '10k*rscale'  $ corner below 300 MHz with the coupling and gate capacitance
Rgn gn bias '10k*rscale'

* complementary self-biased pair
Ntp sp bias vdd vdd pmos_slvt l=20n nfin=96  $ half the pair: the tails add 0.04 ps of spacing sigma
Npa bias gp sp vdd pmos_slvt l=20n nfin=192  $ 192 fins: 1.4 mV offset sigma, set by the ring load
Npb amp gn sp vdd pmos_slvt l=20n nfin=192
Nna bias gp sn vss nmos_slvt l=20n nfin=192
Nnb amp gn sn vss nmos_slvt l=20n nfin=192
Ntn sn bias vss vss nmos_slvt l=20n nfin=96

* output inverters
Ni1n x amp vss vss nmos_lvt l=20n nfin=20  $ small against the pair's drains on amp, 4.5 mV offset sigma
Ni1p x amp vdd vdd pmos_lvt l=20n nfin=16
Ni2n out x vss vss nmos_lvt l=20n nfin=24  $ drives the line, the receiver and the opposite coupler
Ni2p out x vdd vdd pmos_lvt l=20n nfin=30

* coupling to the opposite phase
* The opposite buffer's output drives this one's through a weak inverter, and its own coupler
* closes the latch. Each rising edge is drawn toward the other's falling edge, so the duty
* offset that both buffers share cancels, and their random delays are averaged.
Ncn out opposite vss vss nmos_lvt l=20n nfin=24  $ a third of the output stage
Ncp out opposite vdd vdd pmos_lvt l=20n nfin=30

* wire load
Cgp gp vss '0.15f*wire'
Cgn gn vss '0.15f*wire'
Csp sp vss '0.15f*wire'
Csn sn vss '0.15f*wire'
Cbias bias vss '0.15f*wire'
Camp amp vss '0.15f*wire'
Cx x vss '0.15f*wire'
Cout out vss '0.15f*wire'
.ends
