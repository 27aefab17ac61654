* lna_core: the drawn core of hualna. Main, auxiliary and replica devices, the main device's
* mirror finger, the cascode and the power-down switches.
*
*   G      main gate (from Lg)              GA     auxiliary gate (AC-coupled from G by Caux)
*   S      main source (to Ls)              RFOUT  cascode drain (to Ld and the load resistor)
*   CASG   cascode gate (bias_beta stack)   VB_MAIN  mirror-diode node, fed I_MAIN by bias_beta
*   VREP   replica-diode node, fed I_REP    VB_AUX   auxiliary bias (from bias_aux), switched off here
*   EN     enable (1.8 V logic)             VDD VSS  supplies
*
* Unit device: nfet_01v8 W=4 L=0.15 nf=2 (two 2 um fingers, S-D-S). L = 0.15 um: highest fT for
* the 2.44 GHz stage. Junction areas from a 0.29 um contacted diffusion: inner drain
* ad=0.58 pd=4.58, two outer sources as=1.16 ps=9.16. Matched units are separate instances so
* that each keeps its own mismatch draw.
*
* Derivative superposition: Maux is biased below threshold on the exponential flank, where its
* cubic coefficient K3 is expansive; it shares Mmain's drain, so its K3 cancels Mmain's
* compressive K3. Maux's source is on VSS, not on the shared Ls (modified DS): with the shared
* Ls the second-order products at 2f and f2-f1 remix into IM3, and an exploration sweep of the
* aux bias reached about 5.5 dB of IIP3 improvement against about 7 dB with the source on VSS
* (doc/design-notes.md, item 1; the whole circuit gives 6.0 dB at tt, agree).
.subckt lna_core G GA S RFOUT CASG VB_MAIN VREP VB_AUX EN VDD VSS

* Mmain: 24 units = 96 um. 1.78 mA at tt (18.6 uA/um, Vgs 0.840 V, Vds 0.47 V), past the
* gm3 zero crossing (~0.80 V at tt): its K3 fitted over the +-80 mV two-tone swing is
* compressive at every corner, -35 mA/V^3 at tt but only -12 to -15 at the cold corners
* (doc/fit-report.md; design review R7 is open on it). gm (fitted K1) 19 mS; with the
* 150 fF gate-source MIM, Q_in ~2 at 2.44 GHz.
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

* Maux: 32 units = 128 um, at about 1.8 uA/um (VB_AUX 0.68 V at tt, trim code 1), on the
* exponential flank below its K3 peak (~0.71 V). A quarter of Mmain's width was the start; the
* whole-circuit two-tone over 48 / 96 / 128 / 144 um settled on 128 um (design notes, item 2).
* The fits alone would ask for less (fitted K3_aux is 4x |K3_main| at tt, doc/fit-report.md):
* the gap is the second-order remix that the fits miss (design notes, item 3). Source on VSS (modified DS,
* see above).
XMa1 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa2 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa3 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa4 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa5 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa6 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa7 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa8 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa9 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa10 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa11 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa12 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa13 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa14 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa15 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa16 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa17 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa18 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa19 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa20 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa21 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa22 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa23 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa24 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa25 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa26 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa27 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa28 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa29 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa30 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa31 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMa32 X GA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16

* Mrep: threshold replica of Maux, 32 units like Maux (interleaved with them in the array), so its
* Vth mismatch against Maux stays near 1.5 mV (3.356 mV um x 1.4 / sqrt(128 x 0.15) per device).
* Diode-connected, fed I_REP = 500 uA (about 3.9 uA/um, twice Maux's density), so VREP sits about
* 40 mV above Maux's optimum gate voltage; bias_aux takes the offset off VREP.
XMr1 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr2 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr3 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr4 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr5 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr6 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr7 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr8 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr9 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr10 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr11 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr12 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr13 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr14 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr15 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr16 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr17 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr18 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr19 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr20 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr21 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr22 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr23 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr24 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr25 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr26 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr27 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr28 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr29 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr30 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr31 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16
XMr32 VREP VREP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16

* Mmir: mirror finger of Mmain, one 2 um finger (ratio 1:48, off the unit grid): I_MAIN = 48 uA
* sets Mmain's 1.78 mA at tt (Mmir's Vds = Vgs 0.84 V against Mmain's 0.47 V, hence less than
* 48 x 48 uA); Rbm carries VB_MAIN to G with no DC current.
XMmir VB_MAIN VB_MAIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58

* Mcas: cascode, 96 um (nf=48, 2 um fingers) like Mmain, so its Vgs stays near Mmain's and Mmain
* keeps Vds ~0.47 V with CASG ~1.34 V at tt; it isolates RFOUT from G (mu >= 1.97 at every
* corner, stab).
XMc RFOUT CASG X VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=48 ad=13.92 pd=110 as=14.5 ps=115

* Power-down: with EN low every bias gate and the cascode gate go to VSS, so no branch conducts.
* The switches need only to discharge MIM-decoupled nodes: 1 um, L=0.15.
XMinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58
XMsm VB_MAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMsa VB_AUX ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XMsc CASG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

.ends lna_core
