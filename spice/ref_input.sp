* Clock input stage: four trimmed inverters whose trip point a replica servo holds at 0.486 vdd
.subckt ref_input vdd vss in out

* trip target
* The target sits 1.4 % of vdd under mid-rail. At 300 ps edges the first two inverters answer 6 to
* 8 ps later than at a fast edge, and a trip point that low takes back nearly the same time, so the
* rising delay stays within about 2 ps from 30 to 300 ps. The offset is a resistor ratio, so it is
* the same at every corner and follows vdd as the edge's slope does.
Rtarget_top vdd target '43k*rscale'  $ with the bottom, 8 uA and 2 ns to settle from a cold start
Rtarget_bottom target vss '40.6k*rscale'
Ctarget_top vdd target '50f*cscale'
Ctarget_bottom target vss '50f*cscale'

* first inverter
* Each inverter is 3 p, 2 n and a 2 + 2 trim leg, or a multiple of it, so a servo that centres one
* replica centres every stage alike.
Nfirst_p inverted in vdd vdd pmos_slvt l=20n nfin=18  $ six units: a stage large against the next one lags a slow edge least
Nfirst_n inverted in vss vss nmos_slvt l=20n nfin=12
Nfirst_trim inverted in first_leg vss nmos_slvt l=20n nfin=12  $ the trim leg moves the trip point over 20 to 30 mV
Nfirst_leg first_leg trim vss vss nmos_slvt l=20n nfin=12

* hysteresis leg, on while out is high
* Out is still low while a rising edge approaches, so the rising trip point stays the servo's, and
* once out rises the falling trip point drops 7 to 10 mV.
Nhysteresis_in inverted in hysteresis vss nmos_slvt l=20n nfin=4  $ sets the hysteresis; a larger leg loads the first inverter's output
Nhysteresis_switch hysteresis out vss vss nmos_slvt l=20n nfin=4

* restoring inverters
* The second stage is kept small, so the first one moves its output quickly. The last two restore
* the edge, whose rate into the detector flops would otherwise follow the reference's.
Nsecond_p second inverted vdd vdd pmos_slvt l=20n nfin=3  $ one unit
Nsecond_n second inverted vss vss nmos_slvt l=20n nfin=2
Nsecond_trim second inverted second_leg vss nmos_slvt l=20n nfin=2
Nsecond_leg second_leg trim vss vss nmos_slvt l=20n nfin=2
Nthird_p third second vdd vdd pmos_slvt l=20n nfin=3  $ one unit
Nthird_n third second vss vss nmos_slvt l=20n nfin=2
Nthird_trim third second third_leg vss nmos_slvt l=20n nfin=2
Nthird_leg third_leg trim vss vss nmos_slvt l=20n nfin=2
Nout_p out third vdd vdd pmos_slvt l=20n nfin=6  $ two units: about 4.5 ps edges into a detector flop, the sampler and the pump's gates
Nout_n out third vss vss nmos_slvt l=20n nfin=4
Nout_trim out third out_leg vss nmos_slvt l=20n nfin=4
Nout_leg out_leg trim vss vss nmos_slvt l=20n nfin=4

* replica, biased at the target
* With its input at the target, the replica's output sits its gain times the trip error away from
* the target, which lifts the servo's loop gain more than ten times.
Nreplica_p replica target vdd vdd pmos_slvt l=20n nfin=12  $ four units: its mismatch is most of the trip point's spread
Nreplica_n replica target vss vss nmos_slvt l=20n nfin=8
Nreplica_trim replica target replica_leg vss nmos_slvt l=20n nfin=8
Nreplica_leg replica_leg trim vss vss nmos_slvt l=20n nfin=8

* servo amplifier
* A replica output above the target raises trim, which strengthens the pull-down legs. The pmos
* pair puts the mirror's diode near trim's own level, so the systematic offset stays small.
Nbias bias bias vdd vdd pmos_slvt l=100n nfin=2
Rbias bias vss '400k*rscale'  $ about 1 uA
Ntail tail bias vdd vdd pmos_slvt l=100n nfin=2  $ copies the bias 1:1; trim settles within 50 ns of a cold start
Nsense_replica mirror replica tail vdd pmos_slvt l=60n nfin=4  $ the replica's gain divides this pair's offset by more than ten
Nsense_target trim target tail vdd pmos_slvt l=60n nfin=4
Nmirror_in mirror mirror vss vss nmos_slvt l=100n nfin=2  $ long, for the amplifier's gain
Nmirror_out trim mirror vss vss nmos_slvt l=100n nfin=2
Ctrim trim vss '100f*cscale'  $ the servo's dominant pole, and it holds trim against the legs' kicks

Ctarget target vss '0.15f*wire'
Ctrim_wire trim vss '0.15f*wire'
Cinverted inverted vss '0.15f*wire'
Cfirst_leg first_leg vss '0.15f*wire'
Chysteresis hysteresis vss '0.15f*wire'
Csecond second vss '0.15f*wire'
Csecond_leg second_leg vss '0.15f*wire'
Cthird third vss '0.15f*wire'
Cthird_leg third_leg vss '0.15f*wire'
Cout_leg out_leg vss '0.15f*wire'
Creplica replica vss '0.15f*wire'
Creplica_leg replica_leg vss '0.15f*wire'
Cbias bias vss '0.15f*wire'
Ctail tail vss '0.15f*wire'
Cmirror mirror vss '0.15f*wire'
.ends ref_input
