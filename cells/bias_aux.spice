* bias_aux auxiliary gate bias
.subckt bias_aux EN VDD VSS IREP VREP IOFF VB_AUX TRIM2 TRIM1 TRIM0

* invert EN
* IEP: L = 0.25 um, since short pfets leak at ff 85 C
XIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror IOFF into the sink
* MD, MS: L = 2 um for matching and output resistance
XMD IOFF IOFF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS sk IOFF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold the mirror off with EN low
XMCL IOFF enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lift the string's top above VREP
* RT0: one unit carries the replica's 106 uA, 41 mV at tt, so tt's best bias falls on code 3
XRT0 IREP VREP VSS sky130_fd_pr__res_high_po w=2.85 l=2.11

* drop 3 units a code from the top
* RT11 to RT73: 11.4 mV a code at tt
XRT11 IREP t01 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT12 t01 t02 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT13 t02 t1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT21 t1 t11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT22 t11 t12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT23 t12 t2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT31 t2 t21 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT32 t21 t22 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT33 t22 t3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT41 t3 t31 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT42 t31 t32 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT43 t32 t4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT51 t4 t41 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT52 t41 t42 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT53 t42 t5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT61 t5 t51 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT62 t51 t52 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT63 t52 t6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT71 t6 t61 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT72 t61 t62 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT73 t62 VB_AUX VSS sky130_fd_pr__res_high_po w=2.85 l=2.11

* invert the trim bits
XIT2P trim2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT2N trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P trim1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT1N trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0P trim0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT0N trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select the tap
* The switches are in series with the current sink and add nothing to the offset.
* level 0, TRIM0
XS00L IREP trim0b a0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS00H t1 TRIM0 a0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS01L t2 trim0b a1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS01H t3 TRIM0 a1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS02L t4 trim0b a2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS02H t5 TRIM0 a2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS03L t6 trim0b a3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS03H VB_AUX TRIM0 a3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level 1, TRIM1
XS10L a0 trim1b b0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10H a1 TRIM1 b0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11L a2 trim1b b1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11H a3 TRIM1 b1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level 2, TRIM2 into the sink
XS2L b0 trim2b sk VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2H b1 TRIM2 sk VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_aux
