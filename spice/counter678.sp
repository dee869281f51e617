* Divide-by-6/7/8 counter, self-correcting Johnson ring
* Static master-slave flip-flop with true and inverted outputs.
.subckt counter678_flop vdd vss d clk clkb q qb

* master, transparent while clk is low
* 2 fins: all logic devices, 2.4 GHz leaves a wide margin
Nm1n d clkb m vss nmos_lvt l=20n nfin=2
Nm1p d clk m vdd pmos_lvt l=20n nfin=2
Nm2n mb m vss vss nmos_lvt l=20n nfin=2
Nm2p mb m vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: weak keeper, overridden by the input gate
Nm3n m mb mk1 vss nmos_lvt l=20n nfin=1
Nm4n mk1 clk vss vss nmos_lvt l=20n nfin=1
Nm3p m mb mk2 vdd pmos_lvt l=20n nfin=1
Nm4p mk2 clkb vdd vdd pmos_lvt l=20n nfin=1

* slave, transparent while clk is high
Ns1n mb clk s vss nmos_lvt l=20n nfin=2
Ns1p mb clkb s vdd pmos_lvt l=20n nfin=2
Ns2n q s vss vss nmos_lvt l=20n nfin=2
Ns2p q s vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: weak keeper
Ns3n s q sk1 vss nmos_lvt l=20n nfin=1
Ns4n sk1 clkb vss vss nmos_lvt l=20n nfin=1
Ns3p s q sk2 vdd pmos_lvt l=20n nfin=1
Ns4p sk2 clk vdd vdd pmos_lvt l=20n nfin=1

* inverted output
Nqbn qb q vss vss nmos_lvt l=20n nfin=2
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2

* wire load
Cm m vss '0.15f*wire'
Cmb mb vss '0.15f*wire'
Cmk1 mk1 vss '0.15f*wire'
Cmk2 mk2 vss '0.15f*wire'
Cs s vss '0.15f*wire'
Csk1 sk1 vss '0.15f*wire'
Csk2 sk2 vss '0.15f*wire'
.ends

.subckt counter678 vdd vss clk ratio0 ratio1 out

* clock phases
* 4 fins: eight transmission and keeper gates on each phase
Nckbn clkb clk vss vss nmos_lvt l=20n nfin=4
Nckbp clkb clk vdd vdd pmos_lvt l=20n nfin=4
Ncktn clki clkb vss vss nmos_lvt l=20n nfin=4
Ncktp clki clkb vdd vdd pmos_lvt l=20n nfin=4

* ratio decode
* e2 enables the q2 feedback (ratio 0 and 1), e3 the q3 feedback (ratio 1, 2 and 3)
* 1 fin: static control
Ne2n e2 ratio1 vss vss nmos_lvt l=20n nfin=1
Ne2p e2 ratio1 vdd vdd pmos_lvt l=20n nfin=1
Nnr1n norr ratio0 vss vss nmos_lvt l=20n nfin=1
Nnr2n norr ratio1 vss vss nmos_lvt l=20n nfin=1
Nnr1p nr1 ratio0 vdd vdd pmos_lvt l=20n nfin=1
Nnr2p norr ratio1 nr1 vdd pmos_lvt l=20n nfin=1
Ne3n e3 norr vss vss nmos_lvt l=20n nfin=1
Ne3p e3 norr vdd vdd pmos_lvt l=20n nfin=1

* first stage input, d0 = not(q2 e2 + q3 e3)
* 2 fins: one gate between flops
Na0n1 d0 q2 a01 vss nmos_lvt l=20n nfin=2
Na0n2 a01 e2 vss vss nmos_lvt l=20n nfin=2
Na0n3 d0 q3 a02 vss nmos_lvt l=20n nfin=2
Na0n4 a02 e3 vss vss nmos_lvt l=20n nfin=2
Na0p1 a03 q2 vdd vdd pmos_lvt l=20n nfin=2
Na0p2 a03 e2 vdd vdd pmos_lvt l=20n nfin=2
Na0p3 d0 q3 a03 vdd pmos_lvt l=20n nfin=2
Na0p4 d0 e3 a03 vdd pmos_lvt l=20n nfin=2

* third stage input, d2 = q1 (q0 + q2)
* Written as not(q0b q2b + q1b). The extra term breaks the lock-up loops of the Johnson ring.
Na2n1 d2 q0b a21 vss nmos_lvt l=20n nfin=2
Na2n2 a21 q2b vss vss nmos_lvt l=20n nfin=2
Na2n3 d2 q1b vss vss nmos_lvt l=20n nfin=2
Na2p1 a22 q0b vdd vdd pmos_lvt l=20n nfin=2
Na2p2 a22 q2b vdd vdd pmos_lvt l=20n nfin=2
Na2p3 d2 q1b a22 vdd pmos_lvt l=20n nfin=2

* Johnson ring
Xf0 vdd vss d0 clki clkb q0 q0b counter678_flop
Xf1 vdd vss q0 clki clkb q1 q1b counter678_flop
Xf2 vdd vss d2 clki clkb q2 q2b counter678_flop
Xf3 vdd vss q2 clki clkb q3 q3b counter678_flop

* output driver
* 4 fins: PFD input behind its wire
Noutn out q3b vss vss nmos_lvt l=20n nfin=4
Noutp out q3b vdd vdd pmos_lvt l=20n nfin=4

* wire load
Cclkb clkb vss '0.15f*wire'
Cclki clki vss '0.15f*wire'
Ce2 e2 vss '0.15f*wire'
Cnorr norr vss '0.15f*wire'
Cnr1 nr1 vss '0.15f*wire'
Ce3 e3 vss '0.15f*wire'
Cd0 d0 vss '0.15f*wire'
Ca01 a01 vss '0.15f*wire'
Ca02 a02 vss '0.15f*wire'
Ca03 a03 vss '0.15f*wire'
Cd2 d2 vss '0.15f*wire'
Ca21 a21 vss '0.15f*wire'
Ca22 a22 vss '0.15f*wire'
Cq0 q0 vss '0.15f*wire'
Cq1 q1 vss '0.15f*wire'
Cq2 q2 vss '0.15f*wire'
Cq3 q3 vss '0.15f*wire'
Cq0b q0b vss '0.15f*wire'
Cq1b q1b vss '0.15f*wire'
Cq2b q2b vss '0.15f*wire'
Cq3b q3b vss '0.15f*wire'
Cout out vss '0.15f*wire'
.ends
