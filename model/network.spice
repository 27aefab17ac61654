* hualna model network

* Linear network of the macro about its operating point. The bias blocks are their settled
* outputs, CASG's behind the bias cell's output resistance and Ccasg, and lna_core_model
* (written by model/bench.py for each run) holds the polynomial devices, the DC devices'
* currents, every device's capacitances and the core's extracted wiring.
.subckt hualna_model RFIN RFOUT VDD VSS

* input
Cin A RFIN {c_in}
Rin RFIN VSS {r_in}
XLG A G ind_q10 L={l_g}
Cgsx G S {c_gsx}

* main bias
Vbm VB_MAIN VSS {v_bm}
Rbm VB_MAIN G {r_bm}

* aux gate
Caux G GA {c_aux}
Vba VB_AUX VSS {v_ba}
Rba VB_AUX GA {r_ba}

* cascode gate, which follows X by a few percent through Mcas's Cgs
Vcasg CASGB VSS {v_casg}
Rcasg CASGB CASG {r_casg}
Ccasg CASG VSS {c_casg}

* source coil, tapped at SA for Maux's source
XLS S SA ind_q10 L={l_s}
XLSA SA VSS ind_q10 L={l_sa}

* load coil
XLD VDD RFOUT ind_q10 L={l_d}
Rload VDD RFOUT {r_load}

* core
XCORE G GA S RFOUT CASG VB_MAIN VSS VB_AUX VDD VDD VSS SA lna_core_model
.ends hualna_model

