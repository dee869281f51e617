* Unity-gain follower holding the pump dummy node at vctrl
.subckt unity_gain_amp vdd vss inp out vbn

* pmos tail bias
Nbias pbias vbn vss vss nmos_rvt l=40n nfin=2
Npbias pbias pbias vdd vdd pmos_rvt l=40n nfin=2

* nmos input pair
* Both pairs carry the input because neither alone covers 0.2 V to vdd - 0.2 V at 0.665 V.
Nntail ntail vbn vss vss nmos_rvt l=40n nfin=4
Nnin1 mirror out ntail vss nmos_slvt l=40n nfin=8
Nnin2 stage1 inp ntail vss nmos_slvt l=40n nfin=8

* pmos input pair
Nptail ptail pbias vdd vdd pmos_rvt l=40n nfin=4
Npin1 fold1 out ptail vdd pmos_slvt l=40n nfin=8
Npin2 fold2 inp ptail vdd pmos_slvt l=40n nfin=8

* folded currents summed at stage1
Nfold1 fold1 fold1 vss vss nmos_slvt l=40n nfin=4
Nfold2 fold2 fold2 vss vss nmos_slvt l=40n nfin=4
Nsum1 stage1 fold1 vss vss nmos_slvt l=40n nfin=4
Nsum2 mirror fold2 vss vss nmos_slvt l=40n nfin=4

* load mirror
Nload1 mirror mirror vdd vdd pmos_slvt l=40n nfin=8
Nload2 stage1 mirror vdd vdd pmos_slvt l=40n nfin=8

* output stage
Nout out stage1 vdd vdd pmos_slvt l=40n nfin=96
* 48 fins: 240 uA, well above the largest pump current
Nsink out vbn vss vss nmos_rvt l=40n nfin=48

* compensation
Ccomp stage1 zero '300f*cscale'
Rzero zero out '1.5k*rscale'
Cload out vss '1p*cscale'

* wire load
Cw1 pbias vss '0.15f*wire'
Cw2 ntail vss '0.15f*wire'
Cw3 ptail vss '0.15f*wire'
Cw4 mirror vss '0.15f*wire'
Cw5 stage1 vss '0.15f*wire'
Cw6 fold1 vss '0.15f*wire'
Cw7 fold2 vss '0.15f*wire'
Cw8 zero vss '0.15f*wire'
Cw9 out vss '0.15f*wire'
.ends
