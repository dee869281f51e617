* Search voltage divider, powered only while vc_hold is high
.subckt search_voltage vdd vss vc_hold vsearch

* hold complement
Nhold_n_p vc_hold_n vc_hold vdd vdd pmos_rvt l=20n nfin=2
Nhold_n_n vc_hold_n vc_hold vss vss nmos_rvt l=20n nfin=2

* divider
Ntop_switch divider_top vc_hold_n vdd vdd pmos_lvt l=20n nfin=80  $ 80 fins: 90 ohm, its spread over corners offsets that of the lower switch
Rtop divider_top vsearch '1.75k*rscale'
Rbottom vsearch divider_bottom '0.86k*rscale'  $ balances the band-edge spare at ss_hot's low end and ff_cold's high end
Nbottom_switch divider_bottom vc_hold vss vss nmos_lvt l=20n nfin=60  $ 60 fins: 90 ohm, a tenth of the lower leg

* wire load
Cw_vc_hold_n vc_hold_n vss '0.15f*wire'
Cw_divider_top divider_top vss '0.15f*wire'
Cw_divider_bottom divider_bottom vss '0.15f*wire'
.ends
