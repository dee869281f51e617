* Divider latency at 4.8 GHz, N = 16, phase buffer copy to div_clk (filled in by benches/model_blocks.sh)
.include @HEADER@
.include @NETLIST@
.param freq=4.8e9
.param swing=@SWING@

* supply
Vdd vdd 0 'vdd'

* ring-like drive
* A differential sine at the ring's measured swing, starting at its positive peak
Vinp inp 0 sin('vdd/2' 'swing/2' 'freq' 0 0 90)
Vinn inn 0 sin('vdd/2' 'swing/2' 'freq' 0 0 270)

* ratio code 2 through logic output impedance
Rratio0 ratio0 0 1k
Vratio1 ratio1_src 0 'vdd'
Rratio1 ratio1_src ratio1 1k

* divider path as in the core, the buffer with its opposite copy
Xdivbuf vdd 0 inp inn divider_in x_divbuf x_opposite phase_buffer
Xopposite vdd 0 inn inp opposite x_opposite x_divbuf phase_buffer
Copposite opposite 0 '1f*wire + 0.6f'
Xdiv2 vdd 0 divider_in half div2_tspc
Xcount vdd 0 half ratio0 ratio1 div_clk counter678

* the detector's input stage, and its divider flop with the reset held low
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
* The latches and the TSPC stage have no operating point while the clock stands still, so the
* run starts from these nodes with uic. The counter starts in state q0..q3 = 1000, three counter
* clocks before the output rises, and the phase buffer's gates at its trip point.
.ic v(vdd)='vdd' v(inp)='vdd/2 + swing/2' v(inn)='vdd/2 - swing/2'
.ic v(ratio0)=0 v(ratio1)='vdd'
.ic v(xdivbuf.bias)='0.47*vdd' v(xdivbuf.gp)='0.47*vdd + swing/2' v(xdivbuf.gn)='0.47*vdd - swing/2'
.ic v(xdivbuf.amp)='vdd' v(x_divbuf)=0 v(xdivbuf.y)=0 v(divider_in)='vdd'
.ic v(xopposite.bias)='0.47*vdd' v(xopposite.gp)='0.47*vdd - swing/2' v(xopposite.gn)='0.47*vdd + swing/2'
.ic v(xopposite.amp)=0 v(x_opposite)='vdd' v(xopposite.y)='vdd' v(opposite)=0
.ic v(xdiv2.a)=0 v(xdiv2.b)='vdd' v(xdiv2.qb)=0 v(half)='vdd'
.ic v(xcount.clkb)=0 v(xcount.clki)='vdd'
.ic v(xcount.xf0.m)='vdd' v(xcount.xf0.mb)=0 v(xcount.xf0.s)=0 v(xcount.q0)='vdd' v(xcount.q0b)=0
.ic v(xcount.xf1.m)=0 v(xcount.xf1.mb)='vdd' v(xcount.xf1.s)='vdd' v(xcount.q1)=0 v(xcount.q1b)='vdd'
.ic v(xcount.xf2.m)=0 v(xcount.xf2.mb)='vdd' v(xcount.xf2.s)='vdd' v(xcount.q2)=0 v(xcount.q2b)='vdd'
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
