* Tune converter, vctrl to the ring's shared vtune line
.subckt tune_converter vdd vss vctrl vtail vtune

* window middle
* The divider's own noise would reach vtune at full gain, so both halves carry a capacitor
* and vmid follows vdd / 2 with its corner near 400 kHz.
Rmid_top vdd vmid '100k*rscale'
Rmid_bottom vmid vss '100k*rscale'
Cmid_top vdd vmid '4p*cscale'
Cmid_bottom vmid vss '4p*cscale'

* control side source
* Its noise mostly returns through the control device, so it needs no filter.
Ncopy_ctrl mirror_ctrl vtail vss vss nmos_rvt l=40n nfin=4
Nmirror_ctrl mirror_ctrl mirror_ctrl vdd vdd pmos_lvt l=40n nfin=64
Nhalf_ctrl source_ctrl mirror_ctrl vdd vdd pmos_lvt l=40n nfin=416  $ low density: 65 mV is all it keeps at the top of the window at ff_cold

* middle side source
* Its noise reaches vtune whole. The gate line is filtered, and the mirror drops 50 mV in a
* source resistor at each end, which lowers the gain from gate noise and the device's own noise.
Ncopy_mid mirror_mid vtail vss vss nmos_rvt l=40n nfin=8
Nmirror_mid mirror_mid mirror_mid mirror_mid_s vdd pmos_lvt l=40n nfin=128
Rmirror_mid vdd mirror_mid_s '1.2k*rscale'
Rgate mirror_mid gate_mid '25k*rscale'  $ the tail line filter's corner, so this side follows the tail as the legs do
Cgate gate_mid vdd '16p*cscale'
Nhalf_mid source_mid gate_mid half_mid_s vdd pmos_lvt l=40n nfin=512  $ the middle device keeps about half of this at the bottom of the window
Rhalf_mid vdd half_mid_s '300*rscale'

* pmos pair, degenerated
* Both devices are wide and short for the least Vsg at the top of the window. They run at
* nearly equal density at mid-window, so no Vsg difference shifts the curve with temperature.
Rdegen source_ctrl source_mid '2.1k*rscale'  $ sets Kvco at mid-window
Nin_ctrl vss vctrl source_ctrl vdd pmos_slvt l=20n nfin=2048
Nin_mid vtune vmid source_mid vdd pmos_slvt l=20n nfin=2048

* offset sink
* The sink takes the middle side's standing excess, so the diode falls to about a quarter of its
* mid-window current at the bottom of the window while neither pair device runs short.
Nsink vtune vtail vss vss nmos_rvt l=40n nfin=16

* vtune diode, same device and density as the tune legs
Ndiode vtune vtune vss vss nmos_rvt l=40n nfin=128  $ the legs copy it at most 4.9 times, which keeps its noise near the ring's own

* wire load
Cvmid vmid vss '0.15f*wire'
Cmirror_ctrl mirror_ctrl vss '0.15f*wire'
Cmirror_mid mirror_mid vss '0.15f*wire'
Cmirror_mid_s mirror_mid_s vss '0.15f*wire'
Cgate_mid gate_mid vss '0.15f*wire'
Chalf_mid_s half_mid_s vss '0.15f*wire'
Csource_ctrl source_ctrl vss '0.15f*wire'
Csource_mid source_mid vss '0.15f*wire'
Cvtune vtune vss '0.15f*wire'
.ends tune_converter
