* Second-order loop filter with hold switches to the search voltage
.subckt loop_filter vdd vss vctrl vsearch vc_hold

* hold complement
Nhold_n_p vc_hold_n vc_hold vdd vdd pmos_rvt l=20n nfin=4
Nhold_n_n vc_hold_n vc_hold vss vss nmos_rvt l=20n nfin=2

* filter
R1 vctrl c1_top '4.8k*rscale'
C1 c1_top vss '14p*cscale'
C2 vctrl vss '0.7p*cscale'

* hold switch on C1
Nhold_c1_n c1_top vc_hold vsearch vss nmos_lvt l=20n nfin=40  $ 40 fins: about 300 ohm at 0.23 V in ss_hot
Nhold_c1_p c1_top vc_hold_n vsearch vdd pmos_lvt l=20n nfin=20  $ pulls C1 down from a high start

* hold switch on vctrl
Nhold_vctrl_n vctrl vc_hold vsearch vss nmos_lvt l=20n nfin=8
Nhold_vctrl_p vctrl vc_hold_n vsearch vdd pmos_lvt l=20n nfin=4

* wire load
Cw_vc_hold_n vc_hold_n vss '0.15f*wire'
Cw_c1_top c1_top vss '0.15f*wire'
.ends
