* Divider count bench, phase buffer to divide-by-2 to counter (filled in by benches/divider.sh)
.include @HEADER@
.include @NETLIST@
.param freq=4.8e9
.param swing=0.3
.param code=0
.param lead=4

* supply
Vdd vdd 0 'vdd'

* ring-like drive
* A differential sine at the ring's smallest measured swing, starting at its positive peak
Vinp inp 0 sin('vdd/2' 'swing/2' 'freq' 0 0 90)
Vinn inn 0 sin('vdd/2' 'swing/2' 'freq' 0 0 270)

* ratio code through logic output impedance
Vratio0 ratio0_src 0 'code == 1 ? vdd : 0'
Vratio1 ratio1_src 0 'code == 2 ? vdd : 0'
Rratio0 ratio0_src ratio0 1k
Rratio1 ratio1_src ratio1 1k

* divider path as in the core, the buffer with its opposite copy
Xdivbuf vdd 0 inp inn divider_in x_divbuf x_opposite phase_buffer
Xopposite vdd 0 inn inp opposite x_opposite x_divbuf phase_buffer
Copposite opposite 0 '1f*wire + 0.6f'
Xdiv2 vdd 0 divider_in half div2_tspc
Xcount vdd 0 half ratio0 ratio1 div_clk counter678

* detector input
* Only the divider's input stage sees div_clk. It drives the detector's divider flop, whose reset
* is held low, as in a detector whose reference input stays low.
Xdiv_input vdd 0 div_clk div_edge ref_input
Xdetector_flop vdd 0 div_edge 0 dn pfd_flop

* local nets
Cdivider_in divider_in 0 '0.15f*wire'
Chalf half 0 '0.15f*wire'
Cdiv_clk div_clk 0 '0.15f*wire'
Cdiv_edge div_edge 0 '0.15f*wire'
Cdn dn 0 '0.15f*wire'
Cratio0 ratio0 0 '0.15f*wire'
Cratio1 ratio1 0 '0.15f*wire'

* start state
* Each run starts with uic from these nodes, because the latches and the TSPC stage have no
* operating point while the clock stands still. The counter starts just after a rising edge of
* the half-rate clock in state q0..q3 = 1110, 1100, 1000 or 0000 (lead = 1 to 4). Each lies in
* the count loop of every ratio, lead counter clocks before the output rises. The phase
* buffer's gates start at its trip point, 0.47 vdd at every corner.
.ic v(vdd)='vdd' v(inp)='vdd/2 + swing/2' v(inn)='vdd/2 - swing/2'
.ic v(ratio0)='code == 1 ? vdd : 0' v(ratio1)='code == 2 ? vdd : 0'
.ic v(xdivbuf.bias)='0.47*vdd' v(xdivbuf.gp)='0.47*vdd + swing/2' v(xdivbuf.gn)='0.47*vdd - swing/2'
.ic v(xdivbuf.amp)='vdd' v(x_divbuf)=0 v(xdivbuf.y)=0 v(divider_in)='vdd'
.ic v(xopposite.bias)='0.47*vdd' v(xopposite.gp)='0.47*vdd - swing/2' v(xopposite.gn)='0.47*vdd + swing/2'
.ic v(xopposite.amp)=0 v(x_opposite)='vdd' v(xopposite.y)='vdd' v(opposite)=0
.ic v(xdiv2.a)=0 v(xdiv2.b)='vdd' v(xdiv2.qb)=0 v(half)='vdd'
.ic v(xcount.clkb)=0 v(xcount.clki)='vdd'
.ic v(xcount.xf0.m)='lead <= 3 ? vdd : 0' v(xcount.xf0.mb)='lead <= 3 ? 0 : vdd'
+ v(xcount.xf0.s)='lead <= 3 ? 0 : vdd' v(xcount.q0)='lead <= 3 ? vdd : 0' v(xcount.q0b)='lead <= 3 ? 0 : vdd'
.ic v(xcount.xf1.m)='lead <= 2 ? vdd : 0' v(xcount.xf1.mb)='lead <= 2 ? 0 : vdd'
+ v(xcount.xf1.s)='lead <= 2 ? 0 : vdd' v(xcount.q1)='lead <= 2 ? vdd : 0' v(xcount.q1b)='lead <= 2 ? 0 : vdd'
.ic v(xcount.xf2.m)='lead <= 1 ? vdd : 0' v(xcount.xf2.mb)='lead <= 1 ? 0 : vdd'
+ v(xcount.xf2.s)='lead <= 1 ? 0 : vdd' v(xcount.q2)='lead <= 1 ? vdd : 0' v(xcount.q2b)='lead <= 1 ? 0 : vdd'
.ic v(xcount.xf3.m)=0 v(xcount.xf3.mb)='vdd' v(xcount.xf3.s)='vdd' v(xcount.q3)=0 v(xcount.q3b)='vdd'
.ic v(div_clk)=0 v(xdiv_input.inverted)='vdd' v(xdiv_input.second)=0 v(xdiv_input.third)='vdd' v(div_edge)=0

.options method=trap
.control
set wr_singlescale
set wr_vecnames
@RUNS@
quit
.endc
.end
