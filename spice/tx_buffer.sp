* Transmit clock buffer, own phase buffer and a line driver
.subckt tx_buffer vdd vss inp inn out x opposite_x

Xconv vdd vss inp inn phase x opposite_x phase_buffer

* line driver
Nd1n phase_bar phase vss vss nmos_lvt l=20n nfin=9  $ p wider: evens out the slow edges of the converter output
Nd1p phase_bar phase vdd vdd pmos_lvt l=20n nfin=10
Nd2n out phase_bar vss vss nmos_lvt l=20n nfin=24  $ 2 fF line and a BUFx4
Nd2p out phase_bar vdd vdd pmos_lvt l=20n nfin=30

* wire load
Cphase phase vss '0.15f*wire'
Cphase_bar phase_bar vss '0.15f*wire'
Cout out vss '0.15f*wire'
.ends
