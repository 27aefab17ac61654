* hualna top level
.subckt hualna RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS
* place the passive network
XNET RFIN A G S GA VB_MAIN VB_AUX CASG RFOUT VDD VSS lna_network
* place the off-core coils
* Lg: 9.8 nH resonates Cgs, Cgsx, the aux's gate and wiring at 2.44 GHz
XLG A G ind_q10 L=9.8n
* Ls: 0.6 nH in all sets the real part, gm Ls / Ctot ~30 ohm
* Maux's source taps it 0.36 nH above VSS, where its IM3 meets the main stage's in anti-phase.
XLS S SA ind_q10 L=0.24n
XLSA SA VSS ind_q10 L=0.36n
* Ld: 20 nH tunes out RFOUT's ~0.2 pF and carries the DC
XLD VDD RFOUT ind_q10 L=20n
* place the core and bias blocks
XCORE G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS SA lna_core
XBIAS EN VDD VSS VB_MAIN IREP IOFF CASG POK bias_beta
XAUX EN VDD VSS IREP VREP IOFF VB_AUX TRIM2 TRIM1 TRIM0 bias_aux
* Each bench defines wake_seq_ckt, as d_cosim RTL or the kit's cells.
XSEQ CLK EN POK READY VDD VSS wake_seq_ckt
.ends hualna
