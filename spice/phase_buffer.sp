* Phase buffer, ring tap pair to CMOS phase
.subckt phase_buffer vdd vss inp inn out

* input coupling
* The pair is AC coupled and its gates sit at its own trip point, so the ring common mode can move freely.
Ccp inp gp '48f*cscale'
Ccn inn gn '48f*cscale'
* 40k: corner near 300 MHz with the gate load
Rgp gp bias '10k*rscale'
Rgn gn bias '10k*rscale'

* complementary self-biased pair
* 24 fins: tail shared by both halves, no offset
Ntp sp bias vdd vdd pmos_slvt l=20n nfin=96
* 48 fins: offset sigma near 4 mV at the input
Npa bias gp sp vdd pmos_slvt l=20n nfin=192
Npb amp gn sp vdd pmos_slvt l=20n nfin=192
* 48 fins: offset sigma near 4 mV at the input
Nna bias gp sn vss nmos_slvt l=20n nfin=192
Nnb amp gn sn vss nmos_slvt l=20n nfin=192
* 24 fins: tail shared by both halves, no offset
Ntn sn bias vss vss nmos_slvt l=20n nfin=96

* output inverters
* 5 fins n, 4 fins p: trip point below the amplifier midpoint centers the duty cycle
Ni1n x amp vss vss nmos_lvt l=20n nfin=5
Ni1p x amp vdd vdd pmos_lvt l=20n nfin=4
* 6 fins: INVx2 behind 1 fF line
Ni2n out x vss vss nmos_lvt l=20n nfin=6
Ni2p out x vdd vdd pmos_lvt l=20n nfin=6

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
