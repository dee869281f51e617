* Bias current reference with start-up and power-down
.subckt bias vdd vss power_down vbn vbp vtail vtail_p vtail_ota

* power-down complement
Npdn_p power_down_n power_down vdd vdd pmos_rvt l=20n nfin=1
Npdn_n power_down_n power_down vss vss nmos_rvt l=20n nfin=1

* core loop
* Four units a branch, long many-fin devices and source resistors on the pmos mirror hold the
* core's spread over mismatch near 5 % (one sigma) at -40 C.
Ncore_pa pgate pgate pa_top vdd pmos_slvt l=640n nfin=116  $ slvt: the source resistor still leaves Vds for the degenerated device at 0.665 V
Ncore_pb ngate pgate pb_top vdd pmos_slvt l=640n nfin=116  $ 1:1 with the diode
Rpa vdd pa_top '1.5k*rscale'  $ 60 mV: a quarter less offset gain in the mirror at -40 C
Rpb vdd pb_top '1.5k*rscale'
Ncore_unit ngate ngate vss vss nmos_rvt l=640n nfin=96  $ 40 uA near the unit leg's Vgs, 2 mV offset
Ncore_wide pgate ngate degen vss nmos_rvt l=640n nfin=768  $ 8 units wide: sets the gate voltage difference across Rcore
Rcore degen vss '2.5k*rscale'

* start-up
Nstart_load start_supply power_down vdd vdd pmos_rvt l=40n nfin=1
Rstart start_supply kick '200k*rscale'
Nstart_sense kick ngate vss vss nmos_lvt l=20n nfin=4  $ lvt: pulls kick near vss once ngate is up
Nstart_clear kick power_down vss vss nmos_rvt l=20n nfin=1
Nstart_inject pgate kick vss vss nmos_rvt l=20n nfin=2  $ pulls pgate low until the core conducts

* vbn leg
Nvbn_source vbn_raw pgate vbn_top vdd pmos_slvt l=640n nfin=232  $ twice a core branch: 80 uA lowers the line impedance
Rvbn_source vdd vbn_top '750*rscale'  $ the core's source drop at twice the current
Nvbn_diode vbn_raw vbn_raw vss vss nmos_rvt l=1280n nfin=376  $ 8 unit legs at 10 uA each, long so that the pump's copy matches it
Rvbn vbn_raw vbn '2k*rscale'
Cvbn vbn vss '3p*cscale'

* vbp leg
Nvbp_sink vbp ngate vss vss nmos_rvt l=640n nfin=158  $ 60 uA at the low Vds that vbp leaves
Nvbp_diode vbp vbp vdd vdd pmos_rvt l=40n nfin=12  $ 6 unit legs at 10 uA each
Cvbp vbp vdd '1p*cscale'

* tail reference
* The ring's swing follows the load's pmos Vsg, which falls with temperature, so the tail
* current is that Vsg over a resistor and the ring's frequency stays put.
* Every mirror below is degenerated, with its resistor a fixed ratio of Rtail_ref, so each drop
* is a fixed share of the sense device's Vsg. At this low density the drop takes about two thirds
* off each offset, so the reference holds the ring's current within a few percent.
Rtail_ref vdd tail_gate '6.2k*rscale'  $ 42 uA at tt
Ntail_sense tail_drain tail_gate vdd vdd pmos_lvt l=40n nfin=88  $ low density: its Vsg falls with temperature as fast as the load speeds up
Ntail_follow tail_mirror tail_drain tail_gate vdd pmos_slvt l=20n nfin=64  $ low Vsg raises tail_drain over the sink's resistor
Ntail_diode tail_mirror tail_mirror tail_diode_s vss nmos_slvt l=40n nfin=128  $ slvt: leaves the follower Vds
Rtail_diode tail_diode_s vss '1.6k*rscale'  $ 0.26 of the sense Vsg, near 67 mV, which leaves the sink its Vds at ss and -40 C
Ntail_sink tail_drain tail_mirror tail_sink_s vss nmos_slvt l=40n nfin=128
Rtail_sink tail_sink_s vss '1.6k*rscale'
Ntail_copy vtail_p tail_mirror tail_copy_s vss nmos_slvt l=40n nfin=256  $ twice the reference into the pmos mirror
Rtail_copy tail_copy_s vss '0.8k*rscale'
Ntail_pdiode vtail_p vtail_p tail_pdiode_s vdd pmos_lvt l=40n nfin=160  $ copies in tenths of 16 fins
Rtail_pdiode vdd tail_pdiode_s '700*rscale'  $ near 60 mV: Ntail_out keeps its Vsd at ss_hot
Ntail_out vtail vtail_p tail_out_s vdd pmos_lvt l=40n nfin=112  $ 0.7 of the pmos reference: the re-centering path adds 0 to 0.6
Rtail_out vdd tail_out_s '1k*rscale'
Ntail_unit vtail vtail tail_unit_s vss nmos_rvt l=40n nfin=64  $ eight unit legs, as the tail legs
Rtail_unit tail_unit_s vss '1125*rscale'  $ the legs' 72 kohm over the fin count

* bias for the re-centering integrator's tail
* Its 160 nm tail was sized against a plain pmos_lvt diode at 1 uA a fin, so this branch keeps
* one. On the degenerated reference the integrator drew 1.5 to 1.9 times its current.
Ntail_ota_copy vtail_ota tail_mirror tail_ota_copy_s vss nmos_slvt l=40n nfin=32  $ a quarter of the reference
Rtail_ota_copy tail_ota_copy_s vss '6.4k*rscale'
Ntail_ota_diode vtail_ota vtail_ota vdd vdd pmos_lvt l=40n nfin=10  $ 1 uA a fin at tt

* tail reference start-up
Rtail_start start_supply tail_kick '400k*rscale'
Ntail_start_sense tail_kick tail_mirror vss vss nmos_slvt l=20n nfin=4
Ntail_start_inject tail_drain tail_kick vss vss nmos_rvt l=20n nfin=1

* power-down clamps
Npd_pgate pgate power_down_n vdd vdd pmos_rvt l=20n nfin=2
Npd_ngate ngate power_down vss vss nmos_rvt l=20n nfin=2
Npd_vbn vbn power_down vss vss nmos_rvt l=20n nfin=2
Npd_vbp vbp power_down_n vdd vdd pmos_rvt l=20n nfin=2
Npd_tail_gate tail_gate power_down_n vdd vdd pmos_rvt l=20n nfin=2
Npd_tail_mirror tail_mirror power_down vss vss nmos_rvt l=20n nfin=2
Npd_vtail vtail power_down vss vss nmos_rvt l=20n nfin=2

* wire load
Cw_power_down power_down vss '0.15f*wire'
Cw_power_down_n power_down_n vss '0.15f*wire'
Cw_pgate pgate vss '0.15f*wire'
Cw_ngate ngate vss '0.15f*wire'
Cw_degen degen vss '0.15f*wire'
Cw_pa_top pa_top vss '0.15f*wire'
Cw_pb_top pb_top vss '0.15f*wire'
Cw_vbn_top vbn_top vss '0.15f*wire'
Cw_start_supply start_supply vss '0.15f*wire'
Cw_kick kick vss '0.15f*wire'
Cw_vbn_raw vbn_raw vss '0.15f*wire'
Cw_tail_gate tail_gate vss '0.15f*wire'
Cw_tail_drain tail_drain vss '0.15f*wire'
Cw_tail_mirror tail_mirror vss '0.15f*wire'
Cw_tail_kick tail_kick vss '0.15f*wire'
Cw_tail_diode_s tail_diode_s vss '0.15f*wire'
Cw_tail_sink_s tail_sink_s vss '0.15f*wire'
Cw_tail_copy_s tail_copy_s vss '0.15f*wire'
Cw_tail_pdiode_s tail_pdiode_s vss '0.15f*wire'
Cw_tail_out_s tail_out_s vss '0.15f*wire'
Cw_tail_unit_s tail_unit_s vss '0.15f*wire'
Cw_tail_ota_copy_s tail_ota_copy_s vss '0.15f*wire'
Cvtail vtail vss '1p*cscale'
.ends
