* Phase buffer, ring tap pair to CMOS phase, blended with the buffer of the opposite phase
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

* first inverter
Ni1n x amp vss vss nmos_lvt l=20n nfin=10  $ 6.3 mV offset sigma on the slow amp node
Ni1p x amp vdd vdd pmos_lvt l=20n nfin=8

* output stage, half from x and half from the opposite buffer's x
* The opposite buffer's x has this output's polarity after two inversions, so the output edge
* falls midway between the two buffers' edges. Their trip point offsets on amp have opposite
* signs there and cancel, and their random delays are averaged. Taking x rather than the
* opposite output keeps the two buffers free of a latch.
* Keep these inverters small. Each half at 5 n and 7 p fins, twice the old single inverter,
* drove the divider's lightly loaded input in under 3 ps at ff_cold, and the TSPC stage behind
* it then stopped the phases bench's 3 ps runs with "timestep too small".
Ni2n out x vss vss nmos_lvt l=20n nfin=3
Ni2p out x vdd vdd pmos_lvt l=20n nfin=4  $ p wider: the blended edges cross near mid-supply
Nan y opposite_x vss vss nmos_lvt l=20n nfin=2  $ light on the opposite buffer's x
Nap y opposite_x vdd vdd pmos_lvt l=20n nfin=3
Nbn out y vss vss nmos_lvt l=20n nfin=3  $ equal to the own half
Nbp out y vdd vdd pmos_lvt l=20n nfin=4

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
