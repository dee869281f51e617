* Phase buffer, ring tap pair to CMOS phase, coupled to the buffer of the opposite phase
.subckt phase_buffer vdd vss inp inn out x opposite_x

* input coupling
* The pair is AC coupled and its gates sit at its own trip point, so the ring common mode can move freely.
Ccp inp gp '48f*cscale'  $ with the gates, 8.7 fF on the ring node, the load its bands are set for
Ccn inn gn '48f*cscale'
Rgp gp bias '10k*rscale'  $ corner near 260 MHz with the coupling and gate capacitance
Rgn gn bias '10k*rscale'

* complementary self-biased pair
Ntp sp bias vdd vdd pmos_slvt l=20n nfin=96  $ tails barely matter: 0.04 ps of spacing sigma at ff_cold
Npa bias gp sp vdd pmos_slvt l=20n nfin=192  $ 1.4 mV offset sigma, the most the ring load allows
Npb amp gn sp vdd pmos_slvt l=20n nfin=192
Nna bias gp sn vss nmos_slvt l=20n nfin=192
Nnb amp gn sn vss nmos_slvt l=20n nfin=192
Ntn sn bias vss vss nmos_slvt l=20n nfin=96

* output inverters
Ni1n x amp vss vss nmos_lvt l=20n nfin=10  $ 4.5 mV offset sigma, still light against the pair's drains on amp
Ni1p x amp vdd vdd pmos_lvt l=20n nfin=8
Ni2n out x vss vss nmos_lvt l=20n nfin=8  $ line, receiver and the opposite buffer's coupler
Ni2p out x vdd vdd pmos_lvt l=20n nfin=11  $ p wider: the coupled outputs then cross near mid-supply

* coupling to the opposite phase
* The opposite buffer's output drives this one's through an inverter, and its own coupler closes
* the latch. Each rising edge is drawn to the other buffer's falling edge, so the duty offset the
* two share cancels and their random delays are averaged. The coupler must match the output stage:
* at a third of it the core's phases still read 50.4 % at tt.
Nan y opposite_x vss vss nmos_lvt l=20n nfin=4
Nap y opposite_x vdd vdd pmos_lvt l=20n nfin=5
Nbn out y vss vss nmos_lvt l=20n nfin=8
Nbp out y vdd vdd pmos_lvt l=20n nfin=11

* wire load
Cgp gp vss '0.15f*wire'
Cgn gn vss '0.15f*wire'
Csp sp vss '0.15f*wire'
Csn sn vss '0.15f*wire'
Cbias bias vss '0.15f*wire'
Camp amp vss '0.15f*wire'
Cx x vss '0.15f*wire'
Cy y vss '0.15f*wire'
Cout out vss '0.15f*wire'
.ends
