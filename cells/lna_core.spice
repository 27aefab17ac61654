* lna_core amplifier core
.subckt lna_core G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS SA

* Every 4 um unit is its own instance to keep its own mismatch draw.
* Mmain: 96 um at 1.80 mA (1.78 to 1.89 mA over the corners), K3 compressive at every corner
XMm1 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm2 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm3 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm4 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm5 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm6 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm7 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm8 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm9 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm10 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm11 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm12 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm13 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm14 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm15 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm16 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm17 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm18 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm19 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm20 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm21 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm22 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm23 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMm24 X G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16

* Maux: 224 um, 56 units, its IM3 peaking at 1.05 to 1.07 of the main stage's (tt, ss_hot,
* ff_cold) with a constant main current and an 8 pF Caux; about 3.2 uA/um at tt, source on SA
XMa1 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa2 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa3 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa4 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa5 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa6 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa7 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa8 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa9 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa10 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa11 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa12 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa13 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa14 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa15 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa16 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa17 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa18 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa19 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa20 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa21 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa22 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa23 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa24 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa25 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa26 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa27 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa28 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa29 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa30 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa31 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa32 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa33 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa34 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa35 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa36 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa37 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa38 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa39 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa40 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa41 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa42 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa43 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa44 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa45 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa46 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa47 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa48 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa49 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa50 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa51 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa52 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa53 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa54 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa55 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa56 X GA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16

* Mrep: 8 units at 116 uA, 3.6 uA/um, near Maux's density, interleaved with Maux and
* sharing its source node SA
XMr1 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr2 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr3 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr4 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr5 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr6 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr7 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr8 VREP VREP SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16

* Mmir: one 2 um finger, 1:48 to Mmain, source on SA (about 1.5 mV above VSS)
XMmir VB_MAIN VB_MAIN SA VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58

* Dummies: the array's edge and centre units, tied to the SA track
XMd1 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd2 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd3 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd4 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd5 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd6 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd7 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd8 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd9 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd10 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMd11 SA SA SA VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16

* Mcas: 96 um, Mmain's Vds 0.47 V at CASG 1.34 V (tt)
XMc RFOUT CASG X VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=48 ad=13.92 pd=110 as=14.5 ps=115

* pull the bias gates and CASG low with EN low
XMinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58
XMsm VB_MAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMsa VB_AUX ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMsc CASG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

.ends lna_core
