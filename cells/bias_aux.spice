* bias_aux auxiliary gate bias
.subckt bias_aux EN VDD VSS VREP IOFF VB_AUX TRIM2 TRIM1 TRIM0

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

* drop (7 + code) units below VREP
* RO01 to RO07: fixed 7 units, 26.6 mV at tt
XRO01 VREP r1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO02 r1 r2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO03 r2 r3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO04 r3 r4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO05 r4 r5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO06 r5 r6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO07 r6 t0 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
* RT1 to RT7: one unit per code, 3.8 mV at tt
XRT1 t0 t1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT7 t6 VB_AUX VSS sky130_fd_pr__res_high_po w=2.85 l=2.11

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
XS00L t0 trim0b a0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
