* Multipath differential delay cell with band legs and linearised fine tuning
.subckt ring_cell vdd vss inp inn auxp auxn outp outn vctrl vbn band0 band1 band2

* main and auxiliary pairs on a shared tail
Nmain_p outn inp tail vss nmos_slvt l=20n nfin=128  $ slvt leaves the legs 0.3 V, 128 fins for phase matching
Nmain_n outp inn tail vss nmos_slvt l=20n nfin=128
Naux_p outn auxp tail vss nmos_slvt l=20n nfin=48  $ 0.375 of main: at 0.5 and above the ring mixes in a faster mode at ff_cold
Naux_n outp auxn tail vss nmos_slvt l=20n nfin=48

* loads
Ndiode_p outp outp vdd vdd pmos_lvt l=20n nfin=8  $ small diode sets the common mode and stops latch-up
Ndiode_n outn outn vdd vdd pmos_lvt l=20n nfin=8
Ncross_p outp outn vdd vdd pmos_lvt l=20n nfin=40  $ cross pair dominates: swing near 0.35 V, set by the tail current
Ncross_n outn outp vdd vdd pmos_lvt l=20n nfin=40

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
Nleg_base tail vbn vss vss nmos_rvt l=40n nfin=30  $ 10 weights of 15 uA: band steps under 8 %
Nleg0 group0 vbn vss vss nmos_rvt l=40n nfin=3  $ one weight
Nleg1 group1 vbn vss vss nmos_rvt l=40n nfin=6
Nleg2 group2 vbn vss vss nmos_rvt l=40n nfin=12
Ntune_base tail vtune vss vss nmos_rvt l=40n nfin=60  $ 3/16 of the converter current a weight: Kvco near 0.5 fout per volt
Ntune0 group0 vtune vss vss nmos_rvt l=40n nfin=6
Ntune1 group1 vtune vss vss nmos_rvt l=40n nfin=12
Ntune2 group2 vtune vss vss nmos_rvt l=40n nfin=24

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
