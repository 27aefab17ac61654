* reduced lna_core for the model's netlist reader: two units of each device, one wire capacitor
.subckt lna_core G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS
XMm1 X G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMm2 X G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMa1 X GA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMa2 X GA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMa3 X GA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMc RFOUT CASG X VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48
XMsm VB_MAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
C1 G X 1.5f
C2 ENB VSS 0.3f
.ends lna_core
