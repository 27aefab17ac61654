* ind_q10 off-core coil
.subckt ind_q10 a b L=1n
* An ideal L with the series loss of Q = 10 at 2.44 GHz, since the kit has no inductor for ngspice
L1 a m {L}
R1 m b {2*3.141592653589793*2.44e9*L/10}
.ends ind_q10
