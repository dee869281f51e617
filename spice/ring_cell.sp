* Multipath differential delay cell with band legs and linearised fine tuning
.subckt ring_cell vdd vss inp inn auxp auxn outp outn vctrl vbn band0 band1 band2

* main and auxiliary pairs on a shared tail
Nmain_p outn inp tail vss nmos_slvt l=20n nfin=192  $ slvt leaves the legs 0.3 V, 192 fins for phase matching
Nmain_n outp inn tail vss nmos_slvt l=20n nfin=192
Naux_p outn auxp tail vss nmos_slvt l=20n nfin=72  $ 0.375 of main: the 225 degree mode needs 205 degrees of cell lag
Naux_n outp auxn tail vss nmos_slvt l=20n nfin=72

* symmetric loads
* Diode and cross pair are equal, so the load is linear about the crossing and never latches.
* A latching load lets the odd and even stages run as two loose two-stage rings (the 225 degree mode).
Ndiode_p outp outp vdd vdd pmos_lvt l=20n nfin=24  $ equal to the cross pair: zero net conductance at the crossing
Ndiode_n outn outn vdd vdd pmos_lvt l=20n nfin=24
Ncross_p outp outn vdd vdd pmos_lvt l=20n nfin=24
Ncross_n outn outp vdd vdd pmos_lvt l=20n nfin=24

* fine tuning current from vctrl
Nvi_in vi_drain vctrl vi_source vss nmos_slvt l=40n nfin=64  $ wide: low Vgs leaves most of vctrl across Rvi
Rvi vi_source vss '10k*rscale'  $ 7 to 33 uA over the window
Nvi_load vi_drain vi_drain vdd vdd pmos_slvt l=40n nfin=32
Nvi_copy vtune vi_drain vdd vdd pmos_slvt l=40n nfin=8  $ a quarter of the converter current
Nvi_diode vtune vtune vss vss nmos_rvt l=40n nfin=8  $ same device as the tune legs

* band legs, switched on the drain side
* The switches sit above the legs so their drop costs Vds, not gate drive, and the leg currents stay exact.
Nsw0 tail band0 group0 vss nmos_slvt l=20n nfin=8  $ 8 fins a weight: under 30 mV at full current
Nsw1 tail band1 group1 vss nmos_slvt l=20n nfin=16
Nsw2 tail band2 group2 vss nmos_slvt l=20n nfin=32
Nleg_base tail vbn vss vss nmos_rvt l=40n nfin=26  $ band 0 near 2.7 GHz at tt: ss_hot runs 25 % faster
Nleg0 group0 vbn vss vss nmos_rvt l=40n nfin=3  $ one weight
Nleg1 group1 vbn vss vss nmos_rvt l=40n nfin=6
Nleg2 group2 vbn vss vss nmos_rvt l=40n nfin=12
Ntune_base tail vtune vss vss nmos_rvt l=40n nfin=40  $ tune current in step with the band current: Kvco near 0.6 fout per volt
Ntune0 group0 vtune vss vss nmos_rvt l=40n nfin=5
Ntune1 group1 vtune vss vss nmos_rvt l=40n nfin=10
Ntune2 group2 vtune vss vss nmos_rvt l=40n nfin=20

* wire load
Coutp outp vss '0.15f*wire'
Coutn outn vss '0.15f*wire'
Ctail tail vss '0.15f*wire'
Cvi_drain vi_drain vss '0.15f*wire'
Cvi_source vi_source vss '0.15f*wire'
Cvtune vtune vss '0.15f*wire'
Cgroup0 group0 vss '0.15f*wire'
Cgroup1 group1 vss '0.15f*wire'
Cgroup2 group2 vss '0.15f*wire'
.ends ring_cell
