* Transmit clock buffer, own phase buffer and a line driver
.subckt tx_buffer vdd vss inp inn out

Xconv vdd vss inp inn ph phase_buffer

* line driver
* 4 fins: light load on the converter output
Nd1n phb ph vss vss nmos_lvt l=20n nfin=16
Nd1p phb ph vdd vdd pmos_lvt l=20n nfin=16
* 8 fins: BUFx4 behind 2 fF
Nd2n out phb vss vss nmos_lvt l=20n nfin=32
Nd2p out phb vdd vdd pmos_lvt l=20n nfin=32

* wire load
Cph ph vss '0.15f*wire'
Cphb phb vss '0.15f*wire'
Cout out vss '0.15f*wire'
.ends
