* Lock sampler bench, one pulse of ref and div at a set phase error (filled in by benches/lock_sampler.sh)
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @STATE@

* supply
Vdd vdd 0 pwl(0 @SUPPLY_START@ 100p 'vdd')

* clock drivers
* One pulse each with 30 ps edges, through a kit BUFx2 as at the detector's inputs
Vref_source ref_source 0 pwl(0 0 @REF_RISE@ 0 '@REF_RISE@ + 30p' 'vdd' @REF_FALL@ 'vdd' '@REF_FALL@ + 30p' 0)
Vdiv_source div_source 0 pwl(0 0 @DIV_RISE@ 0 '@DIV_RISE@ + 30p' 'vdd' @DIV_FALL@ 'vdd' '@DIV_FALL@ + 30p' 0)
Xref_drive 0 vdd ref_source ref BUFx2_ASAP7_75t_R
Xdiv_drive 0 vdd div_source div BUFx2_ASAP7_75t_R

Xsampler vdd 0 ref div early late lock_sampler

* synchroniser inputs
* Their clocks are held low: they sample a cycle later, after this run ends.
Xearly_sync 0 vdd 0 early early_sync DFFHQNx1_ASAP7_75t_R
Xlate_sync 0 vdd 0 late late_sync DFFHQNx1_ASAP7_75t_R

* local nets
Cref ref 0 '0.15f*wire'
Cdiv div 0 '0.15f*wire'
Cearly early 0 '0.15f*wire'
Clate late 0 '0.15f*wire'

* A 1 ps step: with the kit cells ngspice stops on a timestep error at 2 ps at some corners.
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 1p @STOP@ @SAVE_FROM@ 1p uic
wrdata @WAVES@ @VECTORS@
.endc
.end
