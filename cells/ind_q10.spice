* ind_q10: lumped model of an off-core inductor (gate, source or load coil of hualna).
* Not a kit device and never drawn: the kit has no inductor model for ngspice, so the coil is an
* ideal L in series with the loss that gives Q = 10 at the band centre,
*   R = 2 pi f0 L / Q,  f0 = 2.44 GHz,  Q = 10.
* The series R makes thermal noise in .noise like a real coil's loss.
.subckt ind_q10 a b L=1n
L1 a m {L}
R1 m b {2*3.141592653589793*2.44e9*L/10}
.ends ind_q10
