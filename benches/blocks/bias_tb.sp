* Bias reference bench
.include header.sp
.include spice/bias.sp
.param load=50f
.csparam supply_voltage={vdd}
.csparam resistor_scale={rscale}

Vdd vdd 0 pwl(0 0 50n 0 100n {vdd})
Vpd power_down 0 pwl(0 0 200n 0 200.03n {vdd} 300n {vdd} 300.03n 0)
Xbias vdd 0 power_down vbn vbp vtail vtail_p vtail_ota bias

* unit legs
Vn_drain n_drain 0 0.35
Nn_leg n_drain vbn 0 0 nmos_rvt l=40n nfin=2
Vp_drain p_drain 0 0.35
Np_leg p_drain vbp vdd vdd pmos_rvt l=40n nfin=2

* gate load of the tails and the pump
Cload_n vbn 0 {load}
Cload_p vbp vdd {load}
Cload_tail vtail 0 {load}
Cload_tail_p vtail_p vdd {load}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p 500n
let unit_n = -i(Vn_drain)
let unit_p = i(Vp_drain)
let supply_current = -i(Vdd)
wrdata bias_tran.txt v(vbn) v(vbp) unit_n unit_p supply_current

* figures at the end of each phase
meas tran unit_n_ua find unit_n at=490n
meas tran unit_p_ua find unit_p at=490n
meas tran supply_ua avg supply_current from=450n to=490n
meas tran off_current_na avg supply_current from=270n to=298n
meas tran vbn_off find v(vbn) at=298n
meas tran vbp_off find v(vbp) at=298n
let settled = 0.99*unit_n_ua
meas tran ramp_start when unit_n=settled rise=1 from=50n
meas tran pd_start when unit_n=settled rise=1 from=300n

let power_uw = supply_ua*supply_voltage*1e6
let icp_r = 7*unit_n_ua*4.8e3*resistor_scale
let unit_n_print = unit_n_ua*1e6
let unit_p_print = unit_p_ua*1e6
let off_print = off_current_na*1e9
let ramp_print = (ramp_start-50n)*1e9
let pd_print = (pd_start-300n)*1e9
echo "unit_n_ua = $&unit_n_print"
echo "unit_p_ua = $&unit_p_print"
echo "icp_r_v = $&icp_r"
echo "power_uw = $&power_uw"
echo "off_current_na = $&off_print"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
echo "ramp_start_ns = $&ramp_print"
echo "power_down_start_ns = $&pd_print"
.endc
.end
