* Phase buffer and transmit buffer bench, driven by the loaded ring (params band, vctrl)
.include header.sp
.include kit.sp
.include spice/ring_cell.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/tune_converter.sp
.include spice/recenter.sp
.include spice/pump_reference.sp
.include spice/vco.sp
.include spice/phase_buffer.sp
.include spice/tx_buffer.sp

* supplies
* The measured phase buffer and the transmit buffer have their own supplies, for their power.
Vring vdd_ring 0 'vdd'
Vpb vdd_pb 0 'vdd'
Vtx vdd_tx 0 'vdd'
Vload vdd_load 0 'vdd'
Vrx vdd_rx 0 'vdd'

* oscillator held as in the band search
Rpower_down power_down 0 1k
Rvc_hold vdd_ring vc_hold 1k
Rprecharge precharge 0 1k
Vctrl vctrl_src 0 'vctrl'
Rctrl vctrl_src vctrl '4.8k*rscale'
Vband0 band0_src 0 'vdd*(band-2*floor(band/2))'
Vband1 band1_src 0 'vdd*(floor(band/2)-2*floor(band/4))'
Vband2 band2_src 0 'vdd*floor(band/4)'
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Xvco vdd_ring 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 precharge vco

* measured buffers
* Phase 0 and the transmit buffer sit where they sit in the core, each with its opposite.
Xphase0 vdd_pb 0 ring0 ring4 phase0 x_phase0 x_phase4 phase_buffer
Xtx vdd_tx 0 ring2 ring6 tx_clk x_tx x_dummy6 tx_buffer

* the core's other buffers
Xphase1 vdd_load 0 ring1 ring5 phase1 x_phase1 x_phase5 phase_buffer
Xphase2 vdd_load 0 ring2 ring6 phase2 x_phase2 x_phase6 phase_buffer
Xphase3 vdd_load 0 ring3 ring7 phase3 x_phase3 x_phase7 phase_buffer
Xphase4 vdd_load 0 ring4 ring0 phase4 x_phase4 x_phase0 phase_buffer
Xphase5 vdd_load 0 ring5 ring1 phase5 x_phase5 x_phase1 phase_buffer
Xphase6 vdd_load 0 ring6 ring2 phase6 x_phase6 x_phase2 phase_buffer
Xphase7 vdd_load 0 ring7 ring3 phase7 x_phase7 x_phase3 phase_buffer
Xdivbuf vdd_load 0 ring0 ring4 divider_in x_divbuf x_dummy4 phase_buffer
Xdummy4 vdd_load 0 ring4 ring0 dummy4 x_dummy4 x_divbuf phase_buffer
Xdummy1 vdd_load 0 ring1 ring5 dummy1 x_dummy1 x_dummy5 phase_buffer
Xdummy5 vdd_load 0 ring5 ring1 dummy5 x_dummy5 x_dummy1 phase_buffer
Xdummy6 vdd_load 0 ring6 ring2 dummy6 x_dummy6 x_tx phase_buffer
Xdummy3 vdd_load 0 ring3 ring7 dummy3 x_dummy3 x_dummy7 phase_buffer
Xdummy7 vdd_load 0 ring7 ring3 dummy7 x_dummy7 x_dummy3 phase_buffer

* phase lines and receivers
Cline0 phase0 0 '1f*wire'
Xreceiver0 0 vdd_rx phase0 received0 INVx2_ASAP7_75t_R
Cfanout0 received0 0 0.5f
Cline1 phase1 0 '1f*wire + 0.6f'
Cline2 phase2 0 '1f*wire + 0.6f'
Cline3 phase3 0 '1f*wire + 0.6f'
Cline4 phase4 0 '1f*wire + 0.6f'
Cline5 phase5 0 '1f*wire + 0.6f'
Cline6 phase6 0 '1f*wire + 0.6f'
Cline7 phase7 0 '1f*wire + 0.6f'

* transmit line and receiver
Ctx_line tx_clk 0 '2f*wire'
Xtx_receiver 0 vdd_rx tx_clk tx_received BUFx4_ASAP7_75t_R
Ctx_fanout tx_received 0 0.5f

* copies' loads: the divide-by-2's clock gates and the dummies' receiver gate and line
Cdivider_in divider_in 0 '0.15f*wire + 0.5f'
Cdummy1 dummy1 0 '1f*wire + 0.6f'
Cdummy3 dummy3 0 '1f*wire + 0.6f'
Cdummy4 dummy4 0 '1f*wire + 0.6f'
Cdummy5 dummy5 0 '1f*wire + 0.6f'
Cdummy6 dummy6 0 '1f*wire + 0.6f'
Cdummy7 dummy7 0 '1f*wire + 0.6f'

* local nets
Cvbn vbn 0 '0.15f*wire'
Cvbp vbp 0 '0.15f*wire'
Cvslow vslow 0 '0.15f*wire'
Cring0 ring0 0 '0.15f*wire'
Cring1 ring1 0 '0.15f*wire'
Cring2 ring2 0 '0.15f*wire'
Cring3 ring3 0 '0.15f*wire'
Cring4 ring4 0 '0.15f*wire'
Cring5 ring5 0 '0.15f*wire'
Cring6 ring6 0 '0.15f*wire'
Cring7 ring7 0 '0.15f*wire'

* start states
* Each coupled pair of outputs is a latch, and the balanced operating point is metastable through
* the buffers' gain stages, so ngspice often finds none. The operating point holds every buffer's
* gates apart, each pair in one of its latched states, and the hold decays in under a nanosecond.
.ic v(xphase0.gp)='0.47*vdd - 0.06' v(xphase0.gn)='0.47*vdd + 0.06'
.ic v(xphase1.gp)='0.47*vdd - 0.06' v(xphase1.gn)='0.47*vdd + 0.06'
.ic v(xphase2.gp)='0.47*vdd - 0.06' v(xphase2.gn)='0.47*vdd + 0.06'
.ic v(xphase3.gp)='0.47*vdd - 0.06' v(xphase3.gn)='0.47*vdd + 0.06'
.ic v(xdivbuf.gp)='0.47*vdd - 0.06' v(xdivbuf.gn)='0.47*vdd + 0.06'
.ic v(xdummy1.gp)='0.47*vdd - 0.06' v(xdummy1.gn)='0.47*vdd + 0.06'
.ic v(xtx.xconv.gp)='0.47*vdd - 0.06' v(xtx.xconv.gn)='0.47*vdd + 0.06'
.ic v(xdummy3.gp)='0.47*vdd - 0.06' v(xdummy3.gn)='0.47*vdd + 0.06'
.ic v(xphase4.gp)='0.47*vdd + 0.06' v(xphase4.gn)='0.47*vdd - 0.06'
.ic v(xphase5.gp)='0.47*vdd + 0.06' v(xphase5.gn)='0.47*vdd - 0.06'
.ic v(xphase6.gp)='0.47*vdd + 0.06' v(xphase6.gn)='0.47*vdd - 0.06'
.ic v(xphase7.gp)='0.47*vdd + 0.06' v(xphase7.gn)='0.47*vdd - 0.06'
.ic v(xdummy4.gp)='0.47*vdd + 0.06' v(xdummy4.gn)='0.47*vdd - 0.06'
.ic v(xdummy5.gp)='0.47*vdd + 0.06' v(xdummy5.gn)='0.47*vdd - 0.06'
.ic v(xdummy6.gp)='0.47*vdd + 0.06' v(xdummy6.gn)='0.47*vdd - 0.06'
.ic v(xdummy7.gp)='0.47*vdd + 0.06' v(xdummy7.gn)='0.47*vdd - 0.06'

* start kick
Ikick ring4 ring0 PULSE(0 0.4m 10p 5p 5p 20p 1)

* eight cycles judged after 3 ns, by which the ring has reached its amplitude
.param tjudge=3n
.param tstop=6n
.csparam vdd_value='vdd' tjudge='tjudge' tstop='tstop'
.options method=trap rshunt=1e12
.save v(ring0) v(ring4) v(phase0) v(tx_clk) i(vpb) i(vtx) @c.xphase0.ccp[i]
.tran 1p 'tstop' 0 1p

.control
set num_threads=1
run
let half=vdd_value/2
let ring_diff=v(ring0)-v(ring4)

* period from the ring crossings
meas tran tin when ring_diff=0 rise=1 td=$&tjudge
let tlast=tin
let cycles=8
let count=0
while count < cycles
  let tmark=tlast+1p
  meas tran tnext when ring_diff=0 rise=1 td=$&tmark
  let tlast=tnext
  let count=count+1
end
let period=(tlast-tin)/cycles
let frequency_ghz=1e-9/period
echo "frequency_ghz = $&frequency_ghz"

* duty and delay of each output over the same cycles
foreach node phase0 tx_clk
  meas tran tr0 when v($node)=half rise=1 td=$&tin
  let tstart=tr0
  let high=0
  let count=0
  while count < cycles
    meas tran tf when v($node)=half fall=1 td=$&tstart
    let tmark=tstart+1p
    meas tran tr when v($node)=half rise=1 td=$&tmark
    let high=high+(tf-tstart)/(tr-tstart)
    let tstart=tr
    let count=count+1
  end
  let duty=100*high/cycles
  let delay_ps=(tr0-tin)*1e12
  echo "duty_{$node}_pct = $&duty"
  echo "delay_{$node}_ps = $&delay_ps"
end

* supply power over the judged cycles
meas tran ipb avg i(vpb) from=$&tin to=$&tlast
meas tran itx avg i(vtx) from=$&tin to=$&tlast
let ppb=-ipb*vdd_value*1e6
let ptx=-itx*vdd_value*1e6
echo "power_phase_buffer_uw = $&ppb"
echo "power_tx_buffer_uw = $&ptx"

* input capacitance: charge into one input over a rising half cycle of its ring node
meas tran tlow when ring_diff=0 fall=1 td=$&tin
let qfrom=tlow+period/4
let qto=qfrom+period/2
meas tran qin integ @c.xphase0.ccp[i] from=$&qfrom to=$&qto
meas tran vlow min v(ring0) from=$&tin to=$&tlast
meas tran vhigh max v(ring0) from=$&tin to=$&tlast
let cin=abs(qin)/(vhigh-vlow)*1e15
let swing_mv=(vhigh-vlow)*1e3
echo "ring_swing_mv = $&swing_mv"
echo "cin_per_buffer_ff = $&cin"
.endc
.end
