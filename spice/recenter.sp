* Slow re-centering path: integrates vctrl's distance from mid-window into the tail current
.subckt recenter vdd vss vctrl vc_hold vtail_p vtail_ota vtail vslow

* window middle for the pairs
Rmid_top vdd vmid '400k*rscale'
Rmid_bottom vmid vss '400k*rscale'

* hold complement
* With one fin, the DC solution at ff and -40 C can settle with vc_hold_n low under the switches'
* gate tunnelling. Four fins leave it one solution.
Nhold_n_p vc_hold_n vc_hold vdd vdd pmos_rvt l=20n nfin=4
Nhold_n_n vc_hold_n vc_hold vss vss nmos_rvt l=20n nfin=4

* integrator, a degenerated pmos pair with mirrored outputs into Cslow
* Gm near 0.4 uS into 20 pF keeps vslow's slew near 2 mV/us with vctrl 100 mV from mid-window, so
* the frequency ramp it makes costs the loop about 2 ps of static phase error. The outputs are
* mirrored so vslow can swing from 0.1 V to vdd - 0.1 V whatever the pair's common mode. Every
* mirror drops as much on its degeneration as the pair does, so no mirror's offset counts more
* than the pair's.
Nota_enable ota_supply vc_hold vdd vdd pmos_lvt l=20n nfin=4  $ off during the hold, so no current fights the preset
Nota_tail ota_tail vtail_ota ota_supply vdd pmos_lvt l=160n nfin=1  $ 0.2 uA at 25 C
Rota_ctrl ota_tail ota_source_ctrl '400k*rscale'
Rota_mid ota_tail ota_source_mid '400k*rscale'
Nota_in_ctrl sink_diode vctrl ota_source_ctrl vdd pmos_slvt l=40n nfin=32  $ low density: Vsg leaves the tail 0.1 V at -40 C and 0.665 V
Nota_in_mid source_diode vmid ota_source_mid vdd pmos_slvt l=40n nfin=32
Nsink_diode sink_diode sink_diode sink_diode_s vss nmos_lvt l=100n nfin=16
Rsink_diode sink_diode_s vss '400k*rscale'
Nsink_out vslow sink_diode sink_out_s vss nmos_lvt l=400n nfin=16  $ a quarter of the pair's current by length, so the fins still match
Rsink_out sink_out_s vss '1.6meg*rscale'
Nsource_diode source_diode source_diode source_diode_s vss nmos_lvt l=100n nfin=16
Rsource_diode source_diode_s vss '400k*rscale'
Nsource_copy turn source_diode source_copy_s vss nmos_lvt l=100n nfin=16
Rsource_copy source_copy_s vss '400k*rscale'
Nturn_diode turn turn turn_s vdd pmos_lvt l=100n nfin=16
Rturn_diode vdd turn_s '400k*rscale'
Nsource_out vslow turn source_out_s vdd pmos_lvt l=400n nfin=16  $ a quarter, as the sink
Rsource_out vdd source_out_s '1.6meg*rscale'
Cslow vslow vss '20p*cscale'

* preset to mid-window while vc_hold is high
* A 400 kohm divider would take 16 us to charge Cslow, so the preset has its own low divider, on
* only during the hold. Out of the hold, the 1 Mohm keepers hold vpreset near mid-rail. Left
* floating, it rose to 0.63 V at ss and 125 C, where the pmos hold switch is barely off and leaked
* 125 nA into Cslow, twice the integrator's full current.
Npreset_top preset_top vc_hold_n vdd vdd pmos_rvt l=20n nfin=128  $ near twice the lower switch: their drops cancel in the ratio; rvt leaks less at 125 C
Rpreset_top preset_top vpreset '750*rscale'
Rpreset_bottom vpreset preset_bottom '750*rscale'
Rkeep_top vdd vpreset '1meg*rscale'
Rkeep_bottom vpreset vss '1meg*rscale'
Npreset_bottom preset_bottom vc_hold vss vss nmos_rvt l=20n nfin=80
Nhold_n vslow vc_hold vpreset vss nmos_lvt l=20n nfin=64  $ mid-rail at 0.665 V and -40 C: both halves are weak
Nhold_p vslow vc_hold_n vpreset vdd pmos_lvt l=20n nfin=64

* slow V-to-I into the tail line, 0 to 0.6 of the reference
* The halves are copies of the bias block's degenerated pmos reference, resistor and all.
Nvi_half_slow vi_source_slow vtail_p vi_half_slow_s vdd pmos_lvt l=40n nfin=48  $ 0.3 of the reference each
Rvi_half_slow vdd vi_half_slow_s '2.33k*rscale'
Nvi_half_mid vi_source_mid vtail_p vi_half_mid_s vdd pmos_lvt l=40n nfin=48
Rvi_half_mid vdd vi_half_mid_s '2.33k*rscale'
Rvi vi_source_slow vi_source_mid '3.2k*rscale'  $ full steering near 0.15 V from mid
Nvi_slow vss vslow vi_source_slow vdd pmos_slvt l=40n nfin=128
Nvi_mid vtail vmid vi_source_mid vdd pmos_slvt l=40n nfin=128  $ dense, so its source stays far enough above vtail at ss_hot and its share holds over the corners

* wire load
Cvmid vmid vss '0.15f*wire'
Cvc_hold_n vc_hold_n vss '0.15f*wire'
Cota_supply ota_supply vss '0.15f*wire'
Cota_tail ota_tail vss '0.15f*wire'
Cota_source_ctrl ota_source_ctrl vss '0.15f*wire'
Cota_source_mid ota_source_mid vss '0.15f*wire'
Csink_diode sink_diode vss '0.15f*wire'
Csink_diode_s sink_diode_s vss '0.15f*wire'
Csink_out_s sink_out_s vss '0.15f*wire'
Csource_diode source_diode vss '0.15f*wire'
Csource_diode_s source_diode_s vss '0.15f*wire'
Csource_copy_s source_copy_s vss '0.15f*wire'
Cturn turn vss '0.15f*wire'
Cturn_s turn_s vss '0.15f*wire'
Csource_out_s source_out_s vss '0.15f*wire'
Cpreset_top preset_top vss '0.15f*wire'
Cvpreset vpreset vss '0.15f*wire'
Cpreset_bottom preset_bottom vss '0.15f*wire'
Cvi_source_slow vi_source_slow vss '0.15f*wire'
Cvi_source_mid vi_source_mid vss '0.15f*wire'
Cvi_half_slow_s vi_half_slow_s vss '0.15f*wire'
Cvi_half_mid_s vi_half_mid_s vss '0.15f*wire'
.ends recenter
