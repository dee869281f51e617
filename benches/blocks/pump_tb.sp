* Charge pump testbench: currents over the window, leakage, charge per cycle with the PFD
* The vbn line stands for the pump reference's, 80 uA at tt at the band and vctrl of 4.8 GHz.
* A vbn_current setting of run_block.sh comes later in the header and follows a slower or faster band.
.param vbn_current=80u
.include header.sp
.include kit.sp
.include spice/pfd.sp
.include spice/charge_pump.sp
.include spice/unity_gain_amp.sp

.param period=3.3333n offset=0 vstart=0.35
Vsupply vdd 0 'vdd'

* bias lines
Ibias_n vdd vbn 'vbn_current'
Nbias_n vbn vbn 0 0 nmos_rvt l=1280n nfin=376
Ibias_p vbp 0 10u
Nbias_p vbp vbp vdd vdd pmos_rvt l=40n nfin=2

* pump with its output held by a source
Vup up 0 0
Vdn dn 0 0
Venable enable 0 'vdd'
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 'vdd'
Vout out 0 0.35
Xpump vdd 0 up dn enable code0 code1 code2 code3 vbn vbp out dummy charge_pump
Xamp vdd 0 out dummy vbn unity_gain_amp

* pfd and pump into an ideal 14 pF
Vref ref_src 0 PULSE(0 'vdd' 1n 30p 30p 'period/2-30p' 'period')
Vdiv div_src 0 PULSE(0 'vdd' '1n+offset' 30p 30p 'period/2-30p' 'period')
Xref_buffer 0 vdd ref_src ref BUFx2_ASAP7_75t_R
Xdiv_buffer 0 vdd div_src div BUFx2_ASAP7_75t_R
Vloop_supply loop_vdd 0 'vdd'
Xpfd loop_vdd 0 ref div loop_up loop_dn pfd
Xloop_pump loop_vdd 0 loop_up loop_dn loop_vdd 0 0 0 loop_vdd vbn vbp vctrl loop_dummy charge_pump
Xloop_amp loop_vdd 0 vctrl loop_dummy vbn unity_gain_amp
Vsense vctrl cap_top 0
Cfilter cap_top 0 14p
.ic v(cap_top)='vstart' v(vctrl)='vstart'
* The loop runs start with uic, so the supplies and static inputs take their values too.
.ic v(vdd)='vdd' v(loop_vdd)='vdd' v(enable)='vdd' v(code0)='vdd' v(code1)=0 v(up)=0 v(dn)=0 v(out)=0.35

* The follower's first stage can start latched at ff_cold without these
.nodeset v(dummy)=0.35 v(loop_dummy)='vstart' v(xamp.mirror)=0.45 v(xamp.stage1)=0.45
.nodeset v(xloop_amp.mirror)=0.45 v(xloop_amp.stage1)=0.45

.options method=trap
.control
set wr_singlescale
set wr_vecnames
op
let top = v(vdd) - 0.2
set top = "$&top"
let supply = v(vdd)
set supply = "$&supply"

* up and down currents over the window at code 8
alter Vup dc = $supply
dc Vout 0.2 $top 0.025
let up_current = i(Vout)*1e6
alter Vup dc = 0
alter Vdn dc = $supply
dc Vout 0.2 $top 0.025
let dn_current = -i(Vout)*1e6
let mismatch = 200*(dc1.up_current - dn_current)/(dc1.up_current + dn_current)
echo "window: out_v up_ua dn_ua mismatch_percent"
print v(out) dc1.up_current dn_current mismatch
let worst_mismatch = vecmax(abs(mismatch))
print worst_mismatch
alter Vdn dc = 0

* currents at each code, mid window
echo "codes: code up_ua dn_ua"
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        let level = $bit0*$supply
        alter Vcode0 dc = $&level
        let level = $bit1*$supply
        alter Vcode1 dc = $&level
        let level = $bit2*$supply
        alter Vcode2 dc = $&level
        let level = $bit3*$supply
        alter Vcode3 dc = $&level
        let code_value = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
        set code_value = "$&code_value"
        alter Vup dc = $supply
        alter Vdn dc = 0
        op
        let code_up = i(Vout)*1e6
        set code_up = "$&code_up"
        alter Vup dc = 0
        alter Vdn dc = $supply
        op
        let code_dn = -i(Vout)*1e6
        echo "code $code_value $code_up $&code_dn"
      end
    end
  end
end
alter Vcode0 dc = 0
alter Vcode1 dc = 0
alter Vcode2 dc = 0
alter Vcode3 dc = $supply
alter Vdn dc = 0

* leakage with pump_en low, both sources on the dummy
alter Vup dc = $supply
alter Vdn dc = $supply
alter Venable dc = 0
dc Vout 0.2 $top 0.025
let leakage = i(Vout)*1e9
echo "leakage: out_v leakage_na"
print v(out) leakage
let worst_leakage = vecmax(abs(leakage))
print worst_leakage
alter Venable dc = $supply
alter Vup dc = 0
alter Vdn dc = 0

* charge per cycle from the pfd, ref leading is positive
echo "loop: offset_ps charge_fc_per_cycle dummy_error_mv"
foreach offset_value 0 5e-12 -5e-12 20e-12 -20e-12
  alterparam offset = $offset_value
  reset
  tran 2p 18n 0 2p uic
  meas tran charge integ i(Vsense) from=7.6667n to=17.6667n
  let per_cycle = charge/3*1e15
  let dummy_error = (v(loop_dummy) - v(vctrl))*1000
  meas tran dummy_low min dummy_error from=4.3333n to=17.6667n
  meas tran dummy_high max dummy_error from=4.3333n to=17.6667n
  echo "result $offset_value $&per_cycle $&dummy_low $&dummy_high"
  if $offset_value = 0
    wrdata pump_lock.txt v(loop_up) v(loop_dn) v(vctrl) v(loop_dummy) i(Vsense)
  end
end
meas tran loop_current avg i(Vloop_supply) from=4.3333n to=17.6667n
let loop_power_uw = -loop_current*$supply*1e6
print loop_power_uw

* charge per cycle at zero offset over the control window
echo "window loop: vctrl_v charge_fc_per_cycle"
alterparam offset = 0
foreach start_value 0.25 0.45
  alterparam vstart = $start_value
  reset
  tran 2p 18n 0 2p uic
  meas tran charge integ i(Vsense) from=7.6667n to=17.6667n
  let per_cycle = charge/3*1e15
  echo "window_result $start_value $&per_cycle"
end
.endc
.end
