* Lock sampler, div_clk against ref_clk at +/-150 ps
.subckt lock_sampler vdd vss ref div early late

* delay rail
* The delay stages run from one sram threshold below vdd, just above their own threshold. There
* heat speeds a stage up about as much as the slow process and low supply slow it down, so the
* long paths' extra delay moves under 8% over the corners, against about 30% for a chain on vdd.
Nrail_diode rail rail vdd vdd pmos_sram l=20n nfin=8  $ sets the drop; 8 fins keep the dip of one edge pair under 40 mV
Nrail_bleed rail vdd vss vss nmos_sram l=100n nfin=1  $ 6 to 18 uA through the diode, so the rail recovers within a cycle
Nrail_cap vss rail vss vss nmos_slvt l=60n nfin=200  $ about 27 fF of gate

* ref input
Nref_in_p ref_bar ref vdd vdd pmos_slvt l=20n nfin=2  $ full swing, so ref is timed at vdd/2 as at the detector
Nref_in_n ref_bar ref vss vss nmos_slvt l=20n nfin=2

* ref stages shared by both paths
Nref_stage1_p ref_stage1 ref_bar rail vdd pmos_slvt l=20n nfin=1  $ one fin: a slow stage draws little charge from the rail
Nref_stage1_n ref_stage1 ref_bar vss vss nmos_slvt l=20n nfin=1
Nref_stage2_p ref_stage2 ref_stage1 rail vdd pmos_slvt l=20n nfin=1
Nref_stage2_n ref_stage2 ref_stage1 vss vss nmos_slvt l=20n nfin=1

* ref short path, to the early flop's clock
Nref_clock_p ref_clock ref_stage2 vdd vdd pmos_sram l=20n nfin=2  $ sram: nearly off at the rail's high level
Nref_clock_n ref_clock ref_stage2 vss vss nmos_slvt l=20n nfin=2  $ 2 fins: a sharp clock edge

* ref long path, ten stages more, to the late flop's data
Nref_stage3_p ref_stage3 ref_stage2 rail vdd pmos_slvt l=20n nfin=1  $ as stage 1
Nref_stage3_n ref_stage3 ref_stage2 vss vss nmos_slvt l=20n nfin=1
Nref_stage4_p ref_stage4 ref_stage3 rail vdd pmos_slvt l=20n nfin=1
Nref_stage4_n ref_stage4 ref_stage3 vss vss nmos_slvt l=20n nfin=1
Nref_stage5_p ref_stage5 ref_stage4 rail vdd pmos_slvt l=20n nfin=1
Nref_stage5_n ref_stage5 ref_stage4 vss vss nmos_slvt l=20n nfin=1
Nref_stage6_p ref_stage6 ref_stage5 rail vdd pmos_slvt l=20n nfin=1
Nref_stage6_n ref_stage6 ref_stage5 vss vss nmos_slvt l=20n nfin=1
Nref_stage7_p ref_stage7 ref_stage6 rail vdd pmos_slvt l=20n nfin=1
Nref_stage7_n ref_stage7 ref_stage6 vss vss nmos_slvt l=20n nfin=1
Nref_trim vss ref_stage7 vss vss nmos_slvt l=20n nfin=4  $ gate load of about 6 ps that centres the three corners on 150 ps
Nref_stage8_p ref_stage8 ref_stage7 rail vdd pmos_slvt l=20n nfin=1
Nref_stage8_n ref_stage8 ref_stage7 vss vss nmos_slvt l=20n nfin=1
Nref_stage9_p ref_stage9 ref_stage8 rail vdd pmos_slvt l=20n nfin=1
Nref_stage9_n ref_stage9 ref_stage8 vss vss nmos_slvt l=20n nfin=1
Nref_stage10_p ref_stage10 ref_stage9 rail vdd pmos_slvt l=20n nfin=1
Nref_stage10_n ref_stage10 ref_stage9 vss vss nmos_slvt l=20n nfin=1
Nref_stage11_p ref_stage11 ref_stage10 rail vdd pmos_slvt l=20n nfin=1
Nref_stage11_n ref_stage11 ref_stage10 vss vss nmos_slvt l=20n nfin=1
Nref_stage12_p ref_stage12 ref_stage11 rail vdd pmos_slvt l=20n nfin=1
Nref_stage12_n ref_stage12 ref_stage11 vss vss nmos_slvt l=20n nfin=1
Nref_data_p ref_data ref_stage12 vdd vdd pmos_sram l=20n nfin=2  $ as the short path's, so only the ten stages differ
Nref_data_n ref_data ref_stage12 vss vss nmos_slvt l=20n nfin=2

* div input
Ndiv_in_p div_bar div vdd vdd pmos_slvt l=20n nfin=2  $ as ref's: the cell is symmetric in ref and div
Ndiv_in_n div_bar div vss vss nmos_slvt l=20n nfin=2

* div stages shared by both paths
Ndiv_stage1_p div_stage1 div_bar rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage1_n div_stage1 div_bar vss vss nmos_slvt l=20n nfin=1
Ndiv_stage2_p div_stage2 div_stage1 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage2_n div_stage2 div_stage1 vss vss nmos_slvt l=20n nfin=1

* div short path, to the late flop's clock
Ndiv_clock_p div_clock div_stage2 vdd vdd pmos_sram l=20n nfin=2
Ndiv_clock_n div_clock div_stage2 vss vss nmos_slvt l=20n nfin=2

* div long path, ten stages more, to the early flop's data
Ndiv_stage3_p div_stage3 div_stage2 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage3_n div_stage3 div_stage2 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage4_p div_stage4 div_stage3 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage4_n div_stage4 div_stage3 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage5_p div_stage5 div_stage4 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage5_n div_stage5 div_stage4 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage6_p div_stage6 div_stage5 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage6_n div_stage6 div_stage5 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage7_p div_stage7 div_stage6 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage7_n div_stage7 div_stage6 vss vss nmos_slvt l=20n nfin=1
Ndiv_trim vss div_stage7 vss vss nmos_slvt l=20n nfin=4
Ndiv_stage8_p div_stage8 div_stage7 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage8_n div_stage8 div_stage7 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage9_p div_stage9 div_stage8 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage9_n div_stage9 div_stage8 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage10_p div_stage10 div_stage9 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage10_n div_stage10 div_stage9 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage11_p div_stage11 div_stage10 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage11_n div_stage11 div_stage10 vss vss nmos_slvt l=20n nfin=1
Ndiv_stage12_p div_stage12 div_stage11 rail vdd pmos_slvt l=20n nfin=1
Ndiv_stage12_n div_stage12 div_stage11 vss vss nmos_slvt l=20n nfin=1
Ndiv_data_p div_data div_stage12 vdd vdd pmos_sram l=20n nfin=2
Ndiv_data_n div_data div_stage12 vss vss nmos_slvt l=20n nfin=2

* flip-flops
* Each compares one side's long path with the other side's short path. early: div's long path
* has risen before ref's short path clocks. late: ref's long path has risen before div's short
* path clocks. Both window edges come from the same ten stages, on either side of zero.
Xearly_flop vss vdd ref_clock div_data early_bar DFFHQNx1_ASAP7_75t_R
Xlate_flop vss vdd div_clock ref_data late_bar DFFHQNx1_ASAP7_75t_R

* outputs
Nearly_p early early_bar vdd vdd pmos_slvt l=20n nfin=1  $ one fin: a flop input and its wire
Nearly_n early early_bar vss vss nmos_slvt l=20n nfin=1
Nlate_p late late_bar vdd vdd pmos_slvt l=20n nfin=1
Nlate_n late late_bar vss vss nmos_slvt l=20n nfin=1

* wire load
Crail rail vss '0.15f*wire'
Cref_bar ref_bar vss '0.15f*wire'
Cref_stage1 ref_stage1 vss '0.15f*wire'
Cref_stage2 ref_stage2 vss '0.15f*wire'
Cref_stage3 ref_stage3 vss '0.15f*wire'
Cref_stage4 ref_stage4 vss '0.15f*wire'
Cref_stage5 ref_stage5 vss '0.15f*wire'
Cref_stage6 ref_stage6 vss '0.15f*wire'
Cref_stage7 ref_stage7 vss '0.15f*wire'
Cref_stage8 ref_stage8 vss '0.15f*wire'
Cref_stage9 ref_stage9 vss '0.15f*wire'
Cref_stage10 ref_stage10 vss '0.15f*wire'
Cref_stage11 ref_stage11 vss '0.15f*wire'
Cref_stage12 ref_stage12 vss '0.15f*wire'
Cref_clock ref_clock vss '0.15f*wire'
Cref_data ref_data vss '0.15f*wire'
Cdiv_bar div_bar vss '0.15f*wire'
Cdiv_stage1 div_stage1 vss '0.15f*wire'
Cdiv_stage2 div_stage2 vss '0.15f*wire'
Cdiv_stage3 div_stage3 vss '0.15f*wire'
Cdiv_stage4 div_stage4 vss '0.15f*wire'
Cdiv_stage5 div_stage5 vss '0.15f*wire'
Cdiv_stage6 div_stage6 vss '0.15f*wire'
Cdiv_stage7 div_stage7 vss '0.15f*wire'
Cdiv_stage8 div_stage8 vss '0.15f*wire'
Cdiv_stage9 div_stage9 vss '0.15f*wire'
Cdiv_stage10 div_stage10 vss '0.15f*wire'
Cdiv_stage11 div_stage11 vss '0.15f*wire'
Cdiv_stage12 div_stage12 vss '0.15f*wire'
Cdiv_clock div_clock vss '0.15f*wire'
Cdiv_data div_data vss '0.15f*wire'
Cearly_bar early_bar vss '0.15f*wire'
Clate_bar late_bar vss '0.15f*wire'
.ends lock_sampler
