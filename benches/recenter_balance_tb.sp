* Re-centering path balance point, vslow forced at mid-window (run by benches/recenter_balance.sh)
.include header.sp
.include netlist.sp

Vdd vdd 0 'vdd'
Rpower_down power_down 0 1k
Rvc_hold vc_hold 0 1k
Vctrl vctrl_src 0 'vdd/2'
Rctrl vctrl_src vctrl 1k
Vslow vslow 0 'vdd/2'

Xbias vdd 0 power_down vbn_bias vbp vtail vtail_p vtail_ota bias
Xrecenter vdd 0 vctrl vc_hold vtail_p vtail_ota vtail vslow recenter
Cvtail vtail 0 '0.15f*wire'

.options rshunt=1e12
.control
set numdgt=10
@RUNS@
quit
.endc
.end
