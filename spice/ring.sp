* Four-stage differential multipath ring oscillator
.subckt ring vdd vss vtune band0 band1 band2 vtail ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* The main input comes from the stage before and the auxiliary input from two stages
* before, both with the same sign, so the auxiliary pair leads by 45 degrees and speeds
* the ring. Stage 0 reads ph7 and ph6 as its positive inputs, which is the inversion at the wrap.
Xstage0 vdd vss ph7 ph3 ph6 ph2 ph0 ph4 vtune vtail band0 band1 band2 ring_cell
Xstage1 vdd vss ph0 ph4 ph7 ph3 ph1 ph5 vtune vtail band0 band1 band2 ring_cell
Xstage2 vdd vss ph1 ph5 ph0 ph4 ph2 ph6 vtune vtail band0 band1 band2 ring_cell
Xstage3 vdd vss ph2 ph6 ph1 ph5 ph3 ph7 vtune vtail band0 band1 band2 ring_cell
.ends ring
