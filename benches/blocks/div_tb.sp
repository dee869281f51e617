* Divider bench, phase buffer to divide-by-2 to counter (params freq, fcount, ratio_code)
.include header.sp
.include kit.sp
.include spice/phase_buffer.sp
.include spice/div2_tspc.sp
.include spice/counter678.sp

* supplies
vsup vdd 0 'vdd'
vss vss 0 0
vdiv vdd_div 0 'vdd'
vcnt vdd_cnt 0 'vdd'
vcnt2 vdd_cnt2 0 'vdd'

* ratio code
.param ratio_n='ratio_code==0 ? 6 : (ratio_code==1 ? 7 : 8)'
* nine output periods of the chain and of the lone counter, plus settling
.param tstop='max(18*ratio_n/freq, 9*ratio_n/fcount) + 0.5n'
vr0 ratio0 0 'ratio_code==1 ? vdd : 0'
vr1 ratio1 0 'ratio_code>=2 ? vdd : 0'

* ring-like drive into the divider's phase buffer
vinp inp 0 sin(0.4 0.15 'freq' 0 0 90)
vinn inn 0 sin(0.4 0.15 'freq' 0 0 270)
Xpb vdd vss inp inn clk2 x_pb x_opposite phase_buffer
Xopposite vdd vss inn inp opposite x_opposite x_pb phase_buffer
Copposite opposite 0 '1f*wire'
Cclk2 clk2 0 '1f*wire'

* chain under test
Xdiv vdd_div vss clk2 clk1 div2_tspc
Xcnt vdd_cnt vss clk1 ratio0 ratio1 out counter678
Cpfd out 0 '1f*cscale'
Cwire out 0 '0.15f*wire'

* counter alone, from a kit buffer with a 30 ps edge
vcin cin 0 pulse(0 'vdd' 0 30p 30p '0.5/fcount-30p' '1/fcount')
Xcbuf vss vdd cin cclk BUFx2_ASAP7_75t_R
Xcnt2 vdd_cnt2 vss cclk ratio0 ratio1 out2 counter678
Cpfd2 out2 0 '1f*cscale'
Cwire2 out2 0 '0.15f*wire'

* start states
* The latches have no unique operating point, so the run starts from these nodes with the rest at zero.
* The lone counter starts in 0100, a state outside every count loop, to show that it recovers.
* Supplies and sources start at their values at time zero.
.ic v(vdd)='vdd' v(vdd_div)='vdd' v(vdd_cnt)='vdd' v(vdd_cnt2)='vdd' v(vss)=0
.ic v(ratio0)='ratio_code==1 ? vdd : 0' v(ratio1)='ratio_code>=2 ? vdd : 0' v(inp)=0.55 v(inn)=0.25 v(cin)=0
.ic v(xpb.gp)=0.45 v(xpb.gn)=0.25
.ic v(xcnt2.xf0.s)='vdd' v(xcnt2.q0)=0 v(xcnt2.xf0.m)='vdd' v(xcnt2.xf0.mb)=0
.ic v(xcnt2.xf1.s)=0 v(xcnt2.q1)='vdd' v(xcnt2.xf1.m)=0 v(xcnt2.xf1.mb)='vdd'
.ic v(xcnt2.xf2.s)='vdd' v(xcnt2.q2)=0 v(xcnt2.xf2.m)='vdd' v(xcnt2.xf2.mb)=0
.ic v(xcnt2.xf3.s)='vdd' v(xcnt2.q3)=0 v(xcnt2.xf3.m)='vdd' v(xcnt2.xf3.mb)=0

.csparam freq='freq' fcount='fcount' tstop='tstop' vdd_value='vdd' ratio_n='ratio_n'
.options method=trap
.tran 2p 'tstop' 0 2p uic

.control
run
let half=vdd_value/2
let worst=0

* output periods in input cycles, chain
let k=3
while k < 8
  meas tran ta when v(out)=half rise=$&k
  let k1=k+1
  meas tran tb when v(out)=half rise=$&k1
  let ncount=(tb-ta)*freq
  echo "chain_period_$&k = $&ncount"
  let err=abs(ncount-2*ratio_n)
  if err > worst
    let worst=err
  end
  let k=k+1
end

* output periods in counter clock cycles, counter alone
let k=3
while k < 8
  meas tran ta when v(out2)=half rise=$&k
  let k1=k+1
  meas tran tb when v(out2)=half rise=$&k1
  let ncount=(tb-ta)*fcount
  echo "counter_period_$&k = $&ncount"
  let err=abs(ncount-ratio_n)
  if err > worst
    let worst=err
  end
  let k=k+1
end

* divide-by-2 over ten periods
meas tran t1 when v(clk1)=half rise=10
meas tran t2 when v(clk1)=half rise=20
let n2=(t2-t1)*freq/10
echo "div2_period = $&n2"
let err=abs(n2-2)
if err > worst
  let worst=err
end
echo "count_error_max = $&worst"

* supply power of each block
let tstart=tstop/2
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
meas tran idiv avg i(vdiv) from=$&tstart to=$&tstop
meas tran icnt avg i(vcnt) from=$&tstart to=$&tstop
meas tran icnt2 avg i(vcnt2) from=$&tstart to=$&tstop
let ppb=-isup*vdd_value*1e6
let pdiv=-idiv*vdd_value*1e6
let pcnt=-icnt*vdd_value*1e6
let pcnt2=-icnt2*vdd_value*1e6
echo "power_phase_buffer_uw = $&ppb"
echo "power_div2_uw = $&pdiv"
echo "power_counter_uw = $&pcnt"
echo "power_counter_alone_uw = $&pcnt2"
.endc
.end
