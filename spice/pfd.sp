* Tri-state phase-frequency detector with delayed NAND reset
.subckt pfd_flop vdd vss clk reset q
Narm_top arm_top reset vdd vdd pmos_slvt l=20n nfin=2
Narm_p arm clk arm_top vdd pmos_slvt l=20n nfin=2
Narm_n arm reset vss vss nmos_slvt l=20n nfin=2
Nstate_p state arm vdd vdd pmos_slvt l=20n nfin=2
Nstate_n1 state arm state_mid vss nmos_slvt l=20n nfin=3
Nstate_n2 state_mid clk vss vss nmos_slvt l=20n nfin=3
Nq_p q state vdd vdd pmos_slvt l=20n nfin=2
Nq_n q state vss vss nmos_slvt l=20n nfin=2

* state keeper
* Holds the state while it floats with the clock low. Long and one fin so it yields to every driver.
Nkeep_p state q vdd vdd pmos_rvt l=60n nfin=1
Nkeep_n state q vss vss nmos_rvt l=60n nfin=1

Cw1 arm_top vss '0.15f*wire'
Cw2 arm vss '0.15f*wire'
Cw3 state vss '0.15f*wire'
Cw4 state_mid vss '0.15f*wire'
.ends

.subckt pfd vdd vss ref div up dn
Xref_flop vdd vss ref reset up pfd_flop
Xdiv_flop vdd vss div reset dn pfd_flop

* reset gate
Nnand_p1 both_b up vdd vdd pmos_slvt l=20n nfin=2
Nnand_p2 both_b dn vdd vdd pmos_slvt l=20n nfin=2
Nnand_n1 both_b up nand_mid vss nmos_slvt l=20n nfin=2
Nnand_n2 nand_mid dn vss vss nmos_slvt l=20n nfin=2

* reset delay
* Three inverters keep both pump currents on for about 45 ps, so they settle before the reset.
* Super-low-threshold devices throughout and 60 nm delay stages narrow the corner spread of the pulse.
Ndelay1_p delay1 both_b vdd vdd pmos_slvt l=60n nfin=1
Ndelay1_n delay1 both_b vss vss nmos_slvt l=60n nfin=1
Ndelay2_p delay2 delay1 vdd vdd pmos_slvt l=60n nfin=1
Ndelay2_n delay2 delay1 vss vss nmos_slvt l=60n nfin=1
Nreset_p reset delay2 vdd vdd pmos_slvt l=20n nfin=2
Nreset_n reset delay2 vss vss nmos_slvt l=20n nfin=2

Cw1 both_b vss '0.15f*wire'
Cw2 nand_mid vss '0.15f*wire'
Cw3 delay1 vss '0.15f*wire'
Cw4 delay2 vss '0.15f*wire'
Cw5 reset vss '0.15f*wire'
.ends
