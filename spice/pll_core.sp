* tisane-ring analog core
.subckt pll_core vdd vss ref_clk band0 band1 band2 ratio0 ratio1 icp0 icp1 icp2 icp3 pump_en vc_hold power_down
+ div_clk phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 tx_clk early late precharge


* input stages
* The divider's copy matches the reference's delay, so the lock point stays where it was at fast edges.
Xref_input vdd vss ref_clk ref_edge ref_input
Xdiv_input vdd vss div_clk div_edge ref_input

* detector, pump and filter
Xpfd vdd vss ref_edge div_edge up dn pfd
Xpump vdd vss up dn pump_en icp0 icp1 icp2 icp3 vbn vbp vctrl dummy charge_pump
Xfollow vdd vss vctrl dummy vbn unity_gain_amp
Xfilter vdd vss vctrl vsearch vc_hold loop_filter
Xsearch vdd vss vc_hold vsearch search_voltage

* oscillator and bias
Xvco vdd vss vctrl vc_hold power_down band0 band1 band2 vbn vbp vslow
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 precharge vco

* phase buffers
Xphase0 vdd vss ring0 ring4 phase0 x_phase0 x_phase4 phase_buffer
Xphase1 vdd vss ring1 ring5 phase1 x_phase1 x_phase5 phase_buffer
Xphase2 vdd vss ring2 ring6 phase2 x_phase2 x_phase6 phase_buffer
Xphase3 vdd vss ring3 ring7 phase3 x_phase3 x_phase7 phase_buffer
Xphase4 vdd vss ring4 ring0 phase4 x_phase4 x_phase0 phase_buffer
Xphase5 vdd vss ring5 ring1 phase5 x_phase5 x_phase1 phase_buffer
Xphase6 vdd vss ring6 ring2 phase6 x_phase6 x_phase2 phase_buffer
Xphase7 vdd vss ring7 ring3 phase7 x_phase7 x_phase3 phase_buffer

* Every stage carries two opposed copies besides its phase buffers, so each ring node sees
* two inp and two inn pins. A buffer's inp and inn pins load the ring differently, so a single
* copy on a stage would offset its true and complement nodes. Every buffer is blended with the
* one on the opposite phase, copies included, so every x node carries the same load.
Xdivbuf vdd vss ring0 ring4 divider_in x_divbuf x_dummy4 phase_buffer
Xdummy4 vdd vss ring4 ring0 dummy4 x_dummy4 x_divbuf phase_buffer
Xdummy1 vdd vss ring1 ring5 dummy1 x_dummy1 x_dummy5 phase_buffer
Xdummy5 vdd vss ring5 ring1 dummy5 x_dummy5 x_dummy1 phase_buffer
Xtx vdd vss ring2 ring6 tx_clk x_tx x_dummy6 tx_buffer
Xdummy6 vdd vss ring6 ring2 dummy6 x_dummy6 x_tx phase_buffer
Xdummy3 vdd vss ring3 ring7 dummy3 x_dummy3 x_dummy7 phase_buffer
Xdummy7 vdd vss ring7 ring3 dummy7 x_dummy7 x_dummy3 phase_buffer

* divider
Xdiv2 vdd vss divider_in half div2_tspc
Xcount vdd vss half ratio0 ratio1 div_clk counter678

* lock sampler, on the detector's own input nets
Xsampler vdd vss ref_edge div_edge early late lock_sampler

* dummy outputs see a receiver's gate and line
Cdummy1 dummy1 vss '1f*wire + 0.6f'
Cdummy3 dummy3 vss '1f*wire + 0.6f'
Cdummy4 dummy4 vss '1f*wire + 0.6f'
Cdummy5 dummy5 vss '1f*wire + 0.6f'
Cdummy6 dummy6 vss '1f*wire + 0.6f'
Cdummy7 dummy7 vss '1f*wire + 0.6f'

* phase lines
Cphase0 phase0 vss '1f*wire'
Cphase1 phase1 vss '1f*wire'
Cphase2 phase2 vss '1f*wire'
Cphase3 phase3 vss '1f*wire'
Cphase4 phase4 vss '1f*wire'
Cphase5 phase5 vss '1f*wire'
Cphase6 phase6 vss '1f*wire'
Cphase7 phase7 vss '1f*wire'

* local nets
Cvbn vbn vss '0.15f*wire'
Cvbp vbp vss '0.15f*wire'
Cup up vss '0.15f*wire'
Cdn dn vss '0.15f*wire'
Cvctrl vctrl vss '0.15f*wire'
Cdummy dummy vss '0.15f*wire'
Cvsearch vsearch vss '0.15f*wire'
Cvslow vslow vss '0.15f*wire'
Cring0 ring0 vss '0.15f*wire'
Cring1 ring1 vss '0.15f*wire'
Cring2 ring2 vss '0.15f*wire'
Cring3 ring3 vss '0.15f*wire'
Cring4 ring4 vss '0.15f*wire'
Cring5 ring5 vss '0.15f*wire'
Cring6 ring6 vss '0.15f*wire'
Cring7 ring7 vss '0.15f*wire'
Cdivider_in divider_in vss '0.15f*wire'
Chalf half vss '0.15f*wire'
Cdiv_clk div_clk vss '0.15f*wire'
Cref_edge ref_edge vss '0.15f*wire'
Cdiv_edge div_edge vss '0.15f*wire'
Cearly early vss '0.15f*wire'
Clate late vss '0.15f*wire'
.ends pll_core
