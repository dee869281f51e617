* Current-steering charge pump with cascoded sources and switchable current
.subckt charge_pump vdd vss up dn pump_en icp0 icp1 icp2 icp3 vbn vbp out dummy

* reference current from the vbn line
* The vbn line comes from the pump reference in the oscillator and follows the ring's tail
* current per unit leg, so every current below does too.
* Mirror devices are long and many-fin so that their offsets stay near 2 to 3 mV. Sources and
* cascodes of references and outputs share one density, so the currents follow the fin counts.
Nref pref vbn vss vss nmos_rvt l=1280n nfin=174 ; the vbn diode's density: 35 uA, four units
Npref_src pref_mid pref vdd vdd pmos_slvt l=320n nfin=44 ; four units of 11, slvt keeps Nref's Vds above 0.17 V at 125 C
Npref_cas pref pcas pref_mid vdd pmos_slvt l=40n nfin=59 ; low density cascode, saturated near 0.1 V

* pmos cascode gate
* The resistor sets the source-drain voltage of every bottom pmos near 70 mV.
Rpcas vdd pcas_top '7k*rscale'
Npcas_diode pcas pcas pcas_top vdd pmos_slvt l=40n nfin=16 ; cascode density at 10 uA
Npcas_sink pcas vbn vss vss nmos_rvt l=1280n nfin=48 ; 10 uA from vbn

* nmos reference copied from the pmos reference
Nnref_psrc nref_pmid pref vdd vdd pmos_slvt l=320n nfin=88 ; eight units: the down path's own offset falls by 30 %
Nnref_pcas nref pcas nref_pmid vdd pmos_slvt l=40n nfin=117
Nnref_cas nref ncas nref_mid vss nmos_slvt l=40n nfin=117
Nnref_src nref_mid nref vss vss nmos_slvt l=320n nfin=88 ; slvt: nref low enough for Nnref_pcas to stay saturated at 125 C

* nmos cascode gate
Nncas_src ncas vbp vdd vdd pmos_rvt l=40n nfin=2
Nncas_diode ncas ncas ncas_bottom vss nmos_slvt l=40n nfin=16 ; cascode density at 10 uA
Rncas ncas_bottom vss '7k*rscale'

* code inverters
Nicp0_p icp0_b icp0 vdd vdd pmos_rvt l=20n nfin=1
Nicp0_n icp0_b icp0 vss vss nmos_rvt l=20n nfin=1
Nicp1_p icp1_b icp1 vdd vdd pmos_rvt l=20n nfin=1
Nicp1_n icp1_b icp1 vss vss nmos_rvt l=20n nfin=1
Nicp2_p icp2_b icp2 vdd vdd pmos_rvt l=20n nfin=1
Nicp2_n icp2_b icp2 vss vss nmos_rvt l=20n nfin=1
Nicp3_p icp3_b icp3 vdd vdd pmos_rvt l=20n nfin=1
Nicp3_n icp3_b icp3 vss vss nmos_rvt l=20n nfin=1

* cascode gates of the switched segments
Npg0_tn pcas icp0 pgate0 vss nmos_rvt l=20n nfin=1
Npg0_tp pcas icp0_b pgate0 vdd pmos_rvt l=20n nfin=1
Npg0_off pgate0 icp0 vdd vdd pmos_rvt l=20n nfin=1
Npg1_tn pcas icp1 pgate1 vss nmos_rvt l=20n nfin=1
Npg1_tp pcas icp1_b pgate1 vdd pmos_rvt l=20n nfin=1
Npg1_off pgate1 icp1 vdd vdd pmos_rvt l=20n nfin=1
Npg2_tn pcas icp2 pgate2 vss nmos_rvt l=20n nfin=1
Npg2_tp pcas icp2_b pgate2 vdd pmos_rvt l=20n nfin=1
Npg2_off pgate2 icp2 vdd vdd pmos_rvt l=20n nfin=1
Npg3_tn pcas icp3 pgate3 vss nmos_rvt l=20n nfin=1
Npg3_tp pcas icp3_b pgate3 vdd pmos_rvt l=20n nfin=1
Npg3_off pgate3 icp3 vdd vdd pmos_rvt l=20n nfin=1
Nng0_tn ncas icp0 ngate0 vss nmos_rvt l=20n nfin=1
Nng0_tp ncas icp0_b ngate0 vdd pmos_rvt l=20n nfin=1
Nng0_off ngate0 icp0_b vss vss nmos_rvt l=20n nfin=1
Nng1_tn ncas icp1 ngate1 vss nmos_rvt l=20n nfin=1
Nng1_tp ncas icp1_b ngate1 vdd pmos_rvt l=20n nfin=1
Nng1_off ngate1 icp1_b vss vss nmos_rvt l=20n nfin=1
Nng2_tn ncas icp2 ngate2 vss nmos_rvt l=20n nfin=1
Nng2_tp ncas icp2_b ngate2 vdd pmos_rvt l=20n nfin=1
Nng2_off ngate2 icp2_b vss vss nmos_rvt l=20n nfin=1
Nng3_tn ncas icp3 ngate3 vss nmos_rvt l=20n nfin=1
Nng3_tp ncas icp3_b ngate3 vdd pmos_rvt l=20n nfin=1
Nng3_off ngate3 icp3_b vss vss nmos_rvt l=20n nfin=1

* up sources, binary weighted: 11 fins a unit, 8.75 uA at tt, code 8 the design point
Nup_src0 up_mid0 pref vdd vdd pmos_slvt l=320n nfin=11
Nup_cas0 up_node pgate0 up_mid0 vdd pmos_slvt l=40n nfin=15 ; 220 cascode fins in all, since more load on up_node moves the locked phase
Nup_src1 up_mid1 pref vdd vdd pmos_slvt l=320n nfin=22
Nup_cas1 up_node pgate1 up_mid1 vdd pmos_slvt l=40n nfin=29
Nup_src2 up_mid2 pref vdd vdd pmos_slvt l=320n nfin=44
Nup_cas2 up_node pgate2 up_mid2 vdd pmos_slvt l=40n nfin=59
Nup_src3 up_mid3 pref vdd vdd pmos_slvt l=320n nfin=88
Nup_cas3 up_node pgate3 up_mid3 vdd pmos_slvt l=40n nfin=117

* down sinks
Ndn_src0 dn_mid0 nref vss vss nmos_slvt l=320n nfin=11
Ndn_cas0 dn_node ngate0 dn_mid0 vss nmos_slvt l=40n nfin=15 ; as the up cascode
Ndn_src1 dn_mid1 nref vss vss nmos_slvt l=320n nfin=22
Ndn_cas1 dn_node ngate1 dn_mid1 vss nmos_slvt l=40n nfin=29
Ndn_src2 dn_mid2 nref vss vss nmos_slvt l=320n nfin=44
Ndn_cas2 dn_node ngate2 dn_mid2 vss nmos_slvt l=40n nfin=59
Ndn_src3 dn_mid3 nref vss vss nmos_slvt l=320n nfin=88
Ndn_cas3 dn_node ngate3 dn_mid3 vss nmos_slvt l=40n nfin=117

* steering logic
* One-fin pass gates stand in for one inverter delay, so each pair of gates crosses near vdd/2
* and both pairs hand over at the same instant. Wider pass gates lead the inverters and leave dn on longer.
Nupg_p1 up_gate up vdd vdd pmos_rvt l=20n nfin=3
Nupg_p2 up_gate pump_en vdd vdd pmos_rvt l=20n nfin=3
Nupg_n1 up_gate up up_stack vss nmos_rvt l=20n nfin=3
Nupg_n2 up_stack pump_en vss vss nmos_rvt l=20n nfin=3
Ndng_p1 dn_gate dn vdd vdd pmos_rvt l=20n nfin=3
Ndng_p2 dn_gate pump_en vdd vdd pmos_rvt l=20n nfin=3
Ndng_n1 dn_gate dn dn_stack vss nmos_rvt l=20n nfin=3
Ndng_n2 dn_stack pump_en vss vss nmos_rvt l=20n nfin=3

* The keepers tie the stack nodes to vdd while the pump is disabled, where they would
* otherwise float with up, dn and pump_en all low.
Nupg_keep up_stack pump_en vdd vdd pmos_rvt l=20n nfin=1
Ndng_keep dn_stack pump_en vdd vdd pmos_rvt l=20n nfin=1

Nup_pass_n up_gate vdd up_out_gate vss nmos_rvt l=20n nfin=1
Nup_pass_p up_gate vss up_out_gate vdd pmos_rvt l=20n nfin=1
Nup_inv_p up_dummy_gate up_gate vdd vdd pmos_rvt l=20n nfin=4
Nup_inv_n up_dummy_gate up_gate vss vss nmos_rvt l=20n nfin=4
Ndn_inv_p dn_out_gate dn_gate vdd vdd pmos_rvt l=20n nfin=4
Ndn_inv_n dn_out_gate dn_gate vss vss nmos_rvt l=20n nfin=4
Ndn_pass_n dn_gate vdd dn_dummy_gate vss nmos_rvt l=20n nfin=1
Ndn_pass_p dn_gate vss dn_dummy_gate vdd pmos_rvt l=20n nfin=1

* steering switches
Nup_out up_node up_out_gate out vdd pmos_slvt l=20n nfin=48 ; 48 fins: about 30 mV drop at vdd - 0.2 V
Nup_dummy up_node up_dummy_gate dummy vdd pmos_slvt l=20n nfin=48
Ndn_out dn_node dn_out_gate out vss nmos_slvt l=20n nfin=48 ; 48 fins: same gate load as the up pair, so both pairs switch together
Ndn_dummy dn_node dn_dummy_gate dummy vss nmos_slvt l=20n nfin=48

* wire load
Cw1 pref vss '0.15f*wire'
Cw2 pref_mid vss '0.15f*wire'
Cw3 pcas vss '0.15f*wire'
Cw4 pcas_top vss '0.15f*wire'
Cw5 nref_pmid vss '0.15f*wire'
Cw6 nref vss '0.15f*wire'
Cw7 nref_mid vss '0.15f*wire'
Cw8 ncas vss '0.15f*wire'
Cw9 ncas_bottom vss '0.15f*wire'
Cw10 icp0_b vss '0.15f*wire'
Cw11 icp1_b vss '0.15f*wire'
Cw12 icp2_b vss '0.15f*wire'
Cw13 icp3_b vss '0.15f*wire'
Cw14 pgate0 vss '0.15f*wire'
Cw15 pgate1 vss '0.15f*wire'
Cw16 pgate2 vss '0.15f*wire'
Cw17 pgate3 vss '0.15f*wire'
Cw18 ngate0 vss '0.15f*wire'
Cw19 ngate1 vss '0.15f*wire'
Cw20 ngate2 vss '0.15f*wire'
Cw21 ngate3 vss '0.15f*wire'
Cw22 up_mid0 vss '0.15f*wire'
Cw23 up_mid1 vss '0.15f*wire'
Cw24 up_mid2 vss '0.15f*wire'
Cw25 up_mid3 vss '0.15f*wire'
Cw26 up_node vss '0.15f*wire'
Cw27 dn_mid0 vss '0.15f*wire'
Cw28 dn_mid1 vss '0.15f*wire'
Cw29 dn_mid2 vss '0.15f*wire'
Cw30 dn_mid3 vss '0.15f*wire'
Cw31 dn_node vss '0.15f*wire'
Cw32 up_gate vss '0.15f*wire'
Cw33 up_stack vss '0.15f*wire'
Cw34 dn_gate vss '0.15f*wire'
Cw35 dn_stack vss '0.15f*wire'
Cw36 up_out_gate vss '0.15f*wire'
Cw37 up_dummy_gate vss '0.15f*wire'
Cw38 dn_out_gate vss '0.15f*wire'
Cw39 dn_dummy_gate vss '0.15f*wire'
.ends
