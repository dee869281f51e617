* Drift bench, search voltage and re-centering integrator at one temperature and supply
.include @HEADER@
.include @NETLIST@

Vsupply vdd 0 'vdd'
Rpower_down power_down 0 1k

* search voltage while vc_hold is high
Rvc_hold_high vdd vc_hold_high 1k
Xsearch vdd 0 vc_hold_high vsearch search_voltage

* integrator output against vctrl, open at its capacitor
Rvc_hold_low 0 vc_hold_low 1k
Xbias vdd 0 power_down vbn vbp vtail vtail_p vtail_ota bias
Xrecenter vdd 0 vctrl vc_hold_low vtail_p vtail_ota vtail vslow recenter
Vctrl vctrl 0 dc 0.35

* A 1 Tohm shunt on every node lets the bias block's operating point converge at -40 C
.options rshunt=1e12

.control
op
let vsearch_v = v(vsearch)
echo "vsearch = $&vsearch_v"
dc vctrl 0.15 @TOP@ 0.0025
wrdata @OUT@ v(vslow)
rusage all
quit
.endc
.end
