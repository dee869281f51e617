* Multipath differential delay cell with band legs and linearised fine tuning
.subckt ring_cell vdd vss inp inn auxp auxn outp outn vtune vtail band0 band1 band2

* main and auxiliary pairs on a shared tail
Nmain_p outn inp tail vss nmos_slvt l=20n nfin=768  $ slvt leaves the legs 0.3 V, 192 fins for phase matching
Nmain_n outp inn tail vss nmos_slvt l=20n nfin=768
Naux_p outn auxp tail vss nmos_slvt l=20n nfin=288  $ 0.375 of main: the 225 degree mode needs 205 degrees of cell lag
Naux_n outp auxn tail vss nmos_slvt l=20n nfin=288

* symmetric loads
* Diode and cross pair are equal, so the load is linear about the crossing and never latches.
* A latching load lets the odd and even stages run as two loose two-stage rings (the 225 degree mode).
Ndiode_p outp outp vdd vdd pmos_lvt l=20n nfin=96  $ equal to the cross pair: zero net conductance at the crossing
Ndiode_n outn outn vdd vdd pmos_lvt l=20n nfin=96
Ncross_p outp outn vdd vdd pmos_lvt l=20n nfin=96
Ncross_n outn outp vdd vdd pmos_lvt l=20n nfin=96

* band legs, switched on the drain side
* The switches sit above the legs so their drop costs Vds, not gate drive, and the leg currents stay exact.
Nsw0 tail band0 group0 vss nmos_slvt l=20n nfin=32  $ 8 fins a weight: under 30 mV at full current
Nsw1 tail band1 group1 vss nmos_slvt l=20n nfin=64
Nsw2 tail band2 group2 vss nmos_slvt l=20n nfin=128
Nleg_base tail vtail vss vss nmos_rvt l=40n nfin=108  $ band 0 below 3.6 GHz at ff and 125 C
Nleg0 group0 vtail vss vss nmos_rvt l=40n nfin=24  $ one weight: band 7 reaches 4.8 GHz at ss and -40 C
Nleg1 group1 vtail vss vss nmos_rvt l=40n nfin=48
Nleg2 group2 vtail vss vss nmos_rvt l=40n nfin=96
Ntune_base tail vtune vss vss nmos_rvt l=40n nfin=244  $ a fifth of the cell current at mid-window: a 25 % span
Ntune0 group0 vtune vss vss nmos_rvt l=40n nfin=56
Ntune1 group1 vtune vss vss nmos_rvt l=40n nfin=108
Ntune2 group2 vtune vss vss nmos_rvt l=40n nfin=216

* wire load
Coutp outp vss '0.15f*wire'
Coutn outn vss '0.15f*wire'
Ctail tail vss '0.15f*wire'
Cgroup0 group0 vss '0.15f*wire'
Cgroup1 group1 vss '0.15f*wire'
Cgroup2 group2 vss '0.15f*wire'
.ends ring_cell
