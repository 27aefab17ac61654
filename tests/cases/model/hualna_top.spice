* reduced hualna top level for the model's coil reader: Ls tapped at SA
.subckt hualna RFIN RFOUT EN CLK TRIM2 TRIM1 TRIM0 READY VDD VSS
XNET RFIN A G S GA VB_MAIN VB_AUX CASG RFOUT VDD VSS lna_network
XLG A G ind_q10 L=10.8n
XLS S SA ind_q10 L=0.24n
XLSA SA VSS ind_q10 L=0.36n
XLD VDD RFOUT ind_q10 L=20n
XCORE G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS SA lna_core
.ends hualna
