* hualna: top level of the 2.4 GHz derivative-superposition LNA macro. Wiring only: every device
* is in a leaf block (lna_core, lna_network, bias_beta, bias_aux), a coil model (ind_q10) or the
* wake sequencer. Benches `.include` this file and define `wake_seq_ckt` themselves: through
* d_cosim (logic/wake_seq_cosim.spice) or as the kit's transistor-level cells
* (build/logic/wake_seq_tr.spice, made by `make logic`).
*
* Ports: RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS
.subckt hualna RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS
XNET RFIN A G S GA VB_MAIN VB_AUX CASG RFOUT VDD VSS lna_network
* Lg: resonates Cgs + Cgsx (~0.35 pF) with Ls at 2.44 GHz: 11.5 nH (18 ohm of loss at Q = 10).
XLG A G ind_q10 L=11.5n
* Ls: sets the input's real part, gm Ls / Ctot ~ 30 ohm, the rest is Lg's loss: 0.6 nH.
XLS S VSS ind_q10 L=0.6n
* Ld: tunes out RFOUT's ~0.2 pF (150 fF gate load, Mcas's drain) and carries the DC: 20 nH.
XLD VDD RFOUT ind_q10 L=20n
XCORE G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS lna_core
XBIAS EN VDD VSS VB_MAIN VREP IOFF CASG POK bias_beta
XAUX EN VDD VSS VREP IOFF VB_AUX TRIM2 TRIM1 TRIM0 bias_aux
XSEQ CLK EN POK READY VDD VSS wake_seq_ckt
.ends hualna
