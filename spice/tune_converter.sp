* Tune converter, vctrl to the ring's shared vtune line
.subckt tune_converter vdd vss vctrl vtail vtune

* window middle
Rmid_top vdd vmid '400k*rscale'
Rmid_bottom vmid vss '400k*rscale'

* tail, split in two halves so the degeneration carries no standing current
Ncopy mirror vtail vss vss nmos_rvt l=40n nfin=4  $ two units, 20 uA at 25 C
Nmirror mirror mirror vdd vdd pmos_lvt l=40n nfin=16
Nhalf_ctrl source_ctrl mirror vdd vdd pmos_lvt l=40n nfin=8
Nhalf_mid source_mid mirror vdd vdd pmos_lvt l=40n nfin=8
Rdegen source_ctrl source_mid '12k*rscale'  $ steers 0.2 to 0.8 of the tail across the window, short of compression

* pmos pair: its common source follows the lower input, so vmid keeps it out of the rail
Nin_ctrl vss vctrl source_ctrl vdd pmos_slvt l=40n nfin=32
Nin_mid vtune vmid source_mid vdd pmos_slvt l=40n nfin=32

* vtune diode, same device and density as the tune legs
Ndiode vtune vtune vss vss nmos_rvt l=40n nfin=16

* wire load
Cvmid vmid vss '0.15f*wire'
Cmirror mirror vss '0.15f*wire'
Csource_ctrl source_ctrl vss '0.15f*wire'
Csource_mid source_mid vss '0.15f*wire'
Cvtune vtune vss '0.15f*wire'
.ends tune_converter
