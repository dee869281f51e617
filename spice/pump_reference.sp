* Pump reference: the ring's tail current per unit leg plus a fixed share, onto the vbn line
.subckt pump_reference vdd vss power_down vtail vtune vbn_fixed vbn

* replica of one ring cell's base legs at their density
* The tune legs scale with the band, so Kvco/N is already the same in every band at lock. What
* remains is the per-unit current, which the unswitched base legs copy in any band.
Nleg replica vtail leg_s vss nmos_rvt l=40n nfin=72  $ 0.18 of the base leg, same device and density as the cell's tail legs
Rleg leg_s vss '1k*rscale'
Ntune replica vtune vss vss nmos_rvt l=40n nfin=82  $ the same share of the base tune leg, same device

* fixed share from the bias block's vbn line
* The ring's frequency rises more slowly than its tail current, so a pump that followed the tail
* current alone would overshoot by 1.5 times from ss_hot to ff_cold. Nearly two thirds of the
* reference current comes from the beta multiplier instead.
Nfixed replica vbn_fixed vss vss nmos_rvt l=1280n nfin=860  $ the bias's vbn density: 63 % of the sum at tt

* pmos mirror onto the vbn diode
Nload replica replica vdd vdd pmos_slvt l=1280n nfin=1576  $ half the density: the replica keeps 0.30 V at ss, 125 C with R at -20 %
Ncopy vbn_raw replica vdd vdd pmos_slvt l=1280n nfin=452  $ 80 uA at tt at the band and vctrl of 4.8 GHz, saturated at ss with R at -20 %
Nvbn_diode vbn_raw vbn_raw vss vss nmos_rvt l=1280n nfin=376  $ the bias's vbn density, so the pump and follower keep their sizes
Rvbn vbn_raw vbn '2k*rscale'
Cvbn vbn vss '3p*cscale'

* power-down clamps
Npdn_p power_down_n power_down vdd vdd pmos_rvt l=20n nfin=1
Npdn_n power_down_n power_down vss vss nmos_rvt l=20n nfin=1
Npd_replica replica power_down_n vdd vdd pmos_rvt l=20n nfin=2
Npd_vbn vbn power_down vss vss nmos_rvt l=20n nfin=2

* wire load
Cw_replica replica vss '0.15f*wire'
Cw_vbn_raw vbn_raw vss '0.15f*wire'
Cw_power_down_n power_down_n vss '0.15f*wire'
Cw_leg_s leg_s vss '0.15f*wire'
.ends pump_reference
