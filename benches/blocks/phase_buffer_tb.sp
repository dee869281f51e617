* Phase buffer and transmit buffer bench, differential ring-like drive (params freq, vcm, amp)
.include header.sp
.include kit.sp
.include spice/phase_buffer.sp
.include spice/tx_buffer.sp

* supplies
vpb vdd_pb 0 'vdd'
vtx vdd_tx 0 'vdd'
vrx vdd_rx 0 'vdd'
vss vss 0 0

* thirty cycles: the coupling settles in about ten
.param ncyc=30

* ring node pair
vinp inp 0 sin('vcm' 'amp' 'freq' 0 0 0)
vinn inn 0 sin('vcm' 'amp' 'freq' 0 0 180)

* phase buffer, INVx2 behind its 1 fF line
Xpb vdd_pb vss inp inn ph phase_buffer
Cph ph 0 '1f*wire'
Xrx vss vdd_rx ph rx INVx2_ASAP7_75t_R
Crx rx 0 '0.15f*wire'

* transmit buffer, BUFx4 behind 2 fF
Xtx vdd_tx vss inp inn tx tx_buffer
Ctx tx 0 '2f*wire'
Xtxrx vss vdd_rx tx txrx BUFx4_ASAP7_75t_R
Ctxrx txrx 0 '0.15f*wire'

* start states
* The balanced operating point is metastable through five gain stages and often fails to converge.
* Holding the coupled gates apart gives every output a definite start, and the hold decays in a few cycles.
.ic v(xpb.gp)=0.40 v(xpb.gn)=0.28 v(xtx.xconv.gp)=0.40 v(xtx.xconv.gn)=0.28

.csparam freq='freq' vcm_value='vcm' amp_value='amp' vdd_value='vdd' ncyc='ncyc'
.options method=trap
.tran 0.5p 'ncyc/freq' 0 0.5p

.control
run
let half=vdd_value/2
let period=1/freq
let last=ncyc-4
let next=ncyc-3
let tfrom=(ncyc-4)*period
let tstop=ncyc*period

* input crossing
meas tran tin when v(inp)=vcm_value rise=$&last

* duty and delay of each output
foreach node ph tx
  meas tran tr1 when v($node)=half rise=$&last
  meas tran tf1 when v($node)=half fall=$&last
  meas tran tr2 when v($node)=half rise=$&next
  meas tran tf2 when v($node)=half fall=$&next
  let tfall=tf1
  if tf1 < tr1
    let tfall=tf2
  end
  let duty=100*(tfall-tr1)/(tr2-tr1)
  let delay=tr1-tin
  if delay < 0
    let delay=delay+period
  end
  let delay_ps=delay*1e12
  echo "duty_{$node}_pct = $&duty"
  echo "delay_{$node}_ps = $&delay_ps"
end

* supply power
meas tran ipb avg i(vpb) from=$&tfrom to=$&tstop
meas tran itx avg i(vtx) from=$&tfrom to=$&tstop
let ppb=-ipb*vdd_value*1e6
let ptx=-itx*vdd_value*1e6
echo "power_phase_buffer_uw = $&ppb"
echo "power_tx_buffer_uw = $&ptx"

* input capacitance, charge drawn from one input over its rising half cycle, both buffers
let qfrom=tfrom+0.75*period
let qto=tfrom+1.25*period
meas tran qin integ i(vinp) from=$&qfrom to=$&qto
let cin=-qin/(2*amp_value)*1e15/2
echo "cin_per_buffer_ff = $&cin"
.endc
.end
