* reduced lna_core for the model's netlist reader: a few units of each device, wire capacitors
.subckt lna_core G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS SA
XMm1 X G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMm2 X G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMa1 X GA SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMa2 X GA SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMa3 X GA SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMr1 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMr2 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMmir VB_MAIN VB_MAIN SA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMd1 SA SA SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMc RFOUT CASG X VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48
XMsm VB_MAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
C1 G X 1.5f
C2 ENB VSS 0.3f
C3 SA VSS 12f
.ends lna_core
