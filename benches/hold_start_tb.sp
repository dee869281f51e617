* Hold start of the loop filter from vctrl at 0 V and at vdd
.include header.sp
.include netlist.sp
.include kit.sp
.param vstart=0
.param leak_level=0.2
.param period=3.3333n
.csparam supply_voltage={vdd}
.csparam hold_end={32*period}
.csparam window_start={36*period}
.csparam window_end={100*period}
.csparam probe_start={60*period}

Vdd vdd 0 {vdd}

* vc_hold from a kit buffer
Vhold hold_in 0 pwl(0 0 30p {vdd})
Xhold_buffer 0 vdd hold_in vc_hold BUFx2_ASAP7_75t_R
Xsearch vdd 0 vc_hold vsearch search_voltage
Xfilter vdd 0 vctrl vsearch vc_hold loop_filter
.ic v(vctrl)={vstart} v(xfilter.c1_top)={vstart} v(leak_search)={leak_level}

* hold path resistance from a 10 uA step
Vhold_on hold_on 0 {vdd}
Xsearch_path vdd 0 hold_on path_search search_voltage
Xfilter_path vdd 0 path_vctrl path_search hold_on loop_filter
Ipath 0 path_probe pwl(0 0 {60*period} 0 {60*period+30p} 10u)
Rpath path_probe xfilter_path.c1_top 1m

* leakage onto vctrl with the switches open
Vhold_off hold_off 0 0
Vleak leak_vctrl 0 {leak_level}
Xsearch_leak vdd 0 hold_off leak_search search_voltage
Xfilter_leak vdd 0 leak_vctrl leak_search hold_off loop_filter

.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let quarter_count = 1/(256*0.6)
let window = supply_voltage-0.4
let stop_time = window_end+1n

* start from 0 V
tran 0.1p $&stop_time 0 5p
wrdata hold_start_zero.txt v(vctrl) v(xfilter.c1_top) v(vsearch)
meas tran vsearch_final find v(vsearch) at=$&window_end
let error = v(vctrl)-vsearch_final
meas tran error_hold_end find error at=$&hold_end
meas tran error_window avg error from=$&window_start to=$&window_end
let error_mv = error_window*1e3
let error_pct = 100*error_window/window
let hold_end_mv = error_hold_end*1e3
echo "error_from_zero_mv = $&error_mv"
echo "error_from_zero_pct_of_window = $&error_pct"
echo "error_from_zero_at_hold_end_mv = $&hold_end_mv"
meas tran leakage find i(Vleak) at=$&window_end
let leakage_na = abs(leakage)*1e9
echo "leakage_at_0v2_na = $&leakage_na"

* start from vdd
alterparam vstart=$&supply_voltage
let high_level = supply_voltage-0.2
alterparam leak_level=$&high_level
reset
tran 0.1p $&stop_time 0 5p
wrdata hold_start_vdd.txt v(vctrl) v(xfilter.c1_top) v(vsearch)
meas tran vsearch_final find v(vsearch) at=$&window_end
let error = v(vctrl)-vsearch_final
meas tran error_hold_end find error at=$&hold_end
meas tran error_window avg error from=$&window_start to=$&window_end
let error_mv = error_window*1e3
let error_pct = 100*error_window/window
let hold_end_mv = error_hold_end*1e3
echo "error_from_vdd_mv = $&error_mv"
echo "error_from_vdd_pct_of_window = $&error_pct"
echo "error_from_vdd_at_hold_end_mv = $&hold_end_mv"
meas tran leakage find i(Vleak) at=$&window_end
let leakage_na = abs(leakage)*1e9
echo "leakage_at_top_of_window_na = $&leakage_na"

let vsearch_v = vsearch_final
let quarter_count_mv = quarter_count*1e3
echo "vsearch_v = $&vsearch_v"
echo "quarter_count_mv = $&quarter_count_mv"

meas tran path_before find v(xfilter_path.c1_top) at=$&probe_start
meas tran path_after find v(xfilter_path.c1_top) at=$&window_end
meas tran source_before find v(path_search) at=$&probe_start
meas tran source_after find v(path_search) at=$&window_end
let hold_path = (path_after-path_before)/10u
let search_source = (source_after-source_before)/10u
echo "hold_path_ohm = $&hold_path"
echo "search_source_ohm = $&search_source"
.endc
.end
