* Search voltage as the core holds it: the search-voltage block and the loop filter with vc_hold high
.include @HEADER@
.include @NETLIST@
@EXTRA@

Vsupply vdd 0 'vdd'

* vc_hold through logic output impedance
Rvc_hold vdd vc_hold 1k

Xfilter vdd 0 vctrl vsearch vc_hold loop_filter
Xsearch vdd 0 vc_hold vsearch search_voltage
Cvsearch vsearch 0 '0.15f*wire'
Cvctrl vctrl 0 '0.15f*wire'

.control
set numdgt=10
op
let held_vctrl = v(vctrl)
let divider = v(vsearch)
echo "search_v = $&held_vctrl"
echo "search_divider_v = $&divider"
rusage
quit
.endc
.end
