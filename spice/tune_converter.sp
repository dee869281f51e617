* Tune converter, vctrl to the ring's shared vtune line
.subckt tune_converter vdd vss vctrl vc_hold vtail vtune

* hold complement
Nhold_n_p vc_hold_n vc_hold vdd vdd pmos_rvt l=20n nfin=16  $ drives near 1000 switch fins
Nhold_n_n vc_hold_n vc_hold vss vss nmos_rvt l=20n nfin=16

* window middle
* Both capacitors filter the divider's noise above 1 MHz. They are split between the rails so
* that vmid stays at half the supply at every frequency: vtune's answer to the supply then
* cancels the ring's own pushing, which is 2 MHz/mV at 4.8 GHz with vmid held to ground.
Rmid_top vdd vmid '20k*rscale'  $ 10 kohm seen from vmid, 13 nV/rtHz before the filter
Rmid_bottom vmid vss '20k*rscale'
Cmid_top vdd vmid '8p*cscale'
Cmid_bottom vmid vss '8p*cscale'

* window middle precharge while vc_hold is high
Npre_top pre_top vc_hold_n pre_stack vdd pmos_rvt l=20n nfin=448  $ stacked: one switch leaks 3 mV into vmid at 125 C
Npre_stack pre_stack vc_hold_n vdd vdd pmos_rvt l=20n nfin=448
Rpre_top pre_top vmid '1k*rscale'  $ settles vmid within 1 mV in 50 ns from 0 V
Rpre_bottom vmid pre_bottom '1k*rscale'
Npre_bottom pre_bottom vc_hold vss vss nmos_rvt l=20n nfin=176  $ matched to the stack: vmid within 0.5 mV of vdd/2 at tt and ff_cold

* control side source
* Its noise mostly returns through the control device, so it needs no filter.
Ncopy_ctrl mirror_ctrl vtail vss vss nmos_rvt l=40n nfin=16
Nmirror_ctrl mirror_ctrl mirror_ctrl vdd vdd pmos_lvt l=40n nfin=256
Nhalf_ctrl source_ctrl mirror_ctrl vdd vdd pmos_lvt l=40n nfin=1664  $ low density: 65 mV is all it keeps at the top of the window at ff_cold

* middle side source
* Its noise reaches vtune whole. The gate line is filtered, and the mirror drops 50 mV in a
* source resistor at each end, which lowers the gain from gate noise and the device's own noise.
Ncopy_mid mirror_mid vtail vss vss nmos_rvt l=40n nfin=64  $ 85 uA: copied only twice, and it slews Cgate within the hold
Nmirror_mid mirror_mid mirror_mid mirror_mid_s vdd pmos_lvt l=40n nfin=1024
Rmirror_mid vdd mirror_mid_s '0.15k*rscale'
Rgate mirror_mid gate_mid '25k*rscale'
Cgate gate_mid vdd '8p*cscale'  $ 800 kHz, and small enough to precharge in the hold
Nhalf_mid source_mid gate_mid half_mid_s vdd pmos_lvt l=40n nfin=2048  $ the middle device keeps about half of this at the bottom of the window
Rhalf_mid vdd half_mid_s '75*rscale'

* middle side precharge while vc_hold is high
* Rgate is shorted and four more copies of the mirror join it at the same density, so Cgate
* follows the tail line within the hold. Their gates are switched, so each keeps its Vds, and
* the pmos copy also has a drain switch against its leakage at 125 C.
Ngate_pre mirror_mid vc_hold_n gate_mid vdd pmos_lvt l=20n nfin=64  $ well under Rgate
Npre_copy mirror_mid pre_copy_gate vss vss nmos_rvt l=40n nfin=256  $ four times Ncopy_mid
Npre_copy_on_n vtail vc_hold pre_copy_gate vss nmos_lvt l=20n nfin=8  $ gate switches carry no current: sized for speed only
Npre_copy_on_p vtail vc_hold_n pre_copy_gate vdd pmos_lvt l=20n nfin=8
Npre_copy_off pre_copy_gate vc_hold_n vss vss nmos_lvt l=20n nfin=2
Npre_mirror pre_mirror pre_mirror_gate pre_mirror_s vdd pmos_lvt l=40n nfin=4096  $ four times Nmirror_mid, a quarter of its resistor
Npre_mirror_drain mirror_mid vc_hold_n pre_mirror vdd pmos_lvt l=20n nfin=512  $ lvt: an slvt switch leaks 1 % of the mirror at 125 C
Rpre_mirror vdd pre_mirror_s '0.0375k*rscale'
Npre_mirror_on_n mirror_mid vc_hold pre_mirror_gate vss nmos_lvt l=20n nfin=8
Npre_mirror_on_p mirror_mid vc_hold_n pre_mirror_gate vdd pmos_lvt l=20n nfin=8
Npre_mirror_off pre_mirror_gate vc_hold vdd vdd pmos_lvt l=20n nfin=2

* pmos pair, degenerated
* Both devices are wide and short for the least Vsg at the top of the window. They run at
* nearly equal density at mid-window, so no Vsg difference shifts the curve with temperature.
Rdegen source_ctrl source_mid '0.525k*rscale'  $ sets Kvco at mid-window
Nin_ctrl vss vctrl source_ctrl vdd pmos_slvt l=20n nfin=8192
Nin_mid vtune vmid source_mid vdd pmos_slvt l=20n nfin=8192

* offset sink
* The sink takes the middle side's standing excess, so the diode falls to about a quarter of its
* mid-window current at the bottom of the window while neither pair device runs short.
Nsink vtune vtail vss vss nmos_rvt l=40n nfin=64

* vtune diode, same device and density as the tune legs
Ndiode vtune vtune vss vss nmos_rvt l=40n nfin=512  $ the legs copy it at most 4.9 times, which keeps its noise near the ring's own

* wire load
Cvmid vmid vss '0.15f*wire'
Cmirror_ctrl mirror_ctrl vss '0.15f*wire'
Cmirror_mid mirror_mid vss '0.15f*wire'
Cvc_hold_n vc_hold_n vss '0.15f*wire'
Cpre_top pre_top vss '0.15f*wire'
Cpre_stack pre_stack vss '0.15f*wire'
Cpre_bottom pre_bottom vss '0.15f*wire'
Cmirror_mid_s mirror_mid_s vss '0.15f*wire'
Cpre_copy_gate pre_copy_gate vss '0.15f*wire'
Cpre_mirror_gate pre_mirror_gate vss '0.15f*wire'
Cpre_mirror_s pre_mirror_s vss '0.15f*wire'
Cpre_mirror pre_mirror vss '0.15f*wire'
Cgate_mid gate_mid vss '0.15f*wire'
Chalf_mid_s half_mid_s vss '0.15f*wire'
Csource_ctrl source_ctrl vss '0.15f*wire'
Csource_mid source_mid vss '0.15f*wire'
Cvtune vtune vss '0.15f*wire'
.ends tune_converter
