* Drift bench, one temperature and supply (filled in by benches/drift.py)
.include @HEADER@
.include @NETLIST@
@EXTRA@

* supply
Vsupply vdd 0 'vdd'
Vload vdd_load 0 'vdd'

* controls through a source impedance; vslow is forced so each point sits on the path's curve
Rpower_down power_down 0 1k
Rvc_hold 0 vc_hold 1k
Rprecharge precharge 0 1k
Vctrl vctrl_src 0 dc 0.35
Rctrl vctrl_src vctrl '4.8k*rscale'
Vslow vslow_src 0 dc 0.35
Rslow vslow_src vslow 10
Vband0 band0_src 0 dc 0
Vband1 band1_src 0 dc 0
Vband2 band2_src 0 dc 0
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k

Xvco vdd 0 vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 precharge vco

* ring node loads
.include @LOAD@

* start kick
Ikick ph4 ph0 PULSE(0 0.4m 10p 5p 5p 20p 1)

* A 1 Tohm shunt on every node lets the oscillator's operating point converge at -40 C
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@RUNS@
rusage all
quit
.endc
.end
