* Divide-by-2, TSPC flip-flop in toggle connection
.subckt div2_tspc vdd vss clk out

* first stage, transparent while clk is low
* 2 fins: p stack of two, toggle data from the output node
Np1a n1 qb vdd vdd pmos_lvt l=20n nfin=2
Np1b a clk n1 vdd pmos_lvt l=20n nfin=2
Nn1 a qb vss vss nmos_lvt l=20n nfin=1

* second stage, precharged while clk is low
* 2 fins: precharge well inside half a period at 7 GHz
Np2 b clk vdd vdd pmos_lvt l=20n nfin=2
Nn2a b a n2 vss nmos_lvt l=20n nfin=2
Nn2b n2 clk vss vss nmos_lvt l=20n nfin=2

* third stage, evaluates on the rising clk edge
* 3 fins: drives the data stage and the output inverter
Np3 qb b vdd vdd pmos_lvt l=20n nfin=3
Nn3a qb clk n3 vss nmos_lvt l=20n nfin=3
Nn3b n3 b vss vss nmos_lvt l=20n nfin=3

* output inverter
* 3 fins: counter clock input
Nonp out qb vdd vdd pmos_lvt l=20n nfin=3
Nonn out qb vss vss nmos_lvt l=20n nfin=3

* wire load
Cn1 n1 vss '0.15f*wire'
Ca a vss '0.15f*wire'
Cb b vss '0.15f*wire'
Cn2 n2 vss '0.15f*wire'
Cn3 n3 vss '0.15f*wire'
Cqb qb vss '0.15f*wire'
Cout out vss '0.15f*wire'
.ends
