* Behavioural charge pump, same ports as the transistor block
.subckt charge_pump vdd vss up dn pump_en icp0 icp1 vbn vbp out dummy
Bpump vss out I = 35u*(1 + (v(icp0) > 0.35) + 2*(v(icp1) > 0.35))*(v(pump_en) > 0.35)*(v(up) - v(dn))/0.7
Rdummy dummy vss 1meg
.ends charge_pump
