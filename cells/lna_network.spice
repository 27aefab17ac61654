* lna_network: the passive network of hualna around lna_core (the coils are ind_q10, in hualna).
*   RFIN  input pin        A   Cin's inner plate, to Lg      G, S, GA  main gate, main source, aux gate
*   VB_MAIN, VB_AUX  bias nodes     CASG  cascode gate     RFOUT  output     VDD VSS supplies
* Capacitors are cap_mim_m3_1 (2 fF/um2 on (w+0.15)(l+0.15)); c0, the first terminal, is the top
* plate, placed on the node that can best take the top plate's smaller parasitic. Resistors are
* res_high_po (about 325 ohm/sq); a 0.35 um wide one gives about 0.96 kohm + 0.995 kohm per um.
.subckt lna_network RFIN A G S GA VB_MAIN VB_AUX CASG RFOUT VDD VSS

* Cin: DC block, 2 pF (-j33 ohm at 2.44 GHz, absorbed into Lg's resonance); RFIN stays at 0 V.
XCin A RFIN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* Rin: holds RFIN at 0 V DC in both states (>= 10 kohm so it costs < 0.1 dB of NF): 20 kohm.
XRin RFIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.1

* Rbm: carries VB_MAIN to the main gate; 20 kohm is > 50x the gate node's resonant impedance
* (its noise adds < 0.1 dB) and with the gate's ~0.4 pF gives tau ~8 ns (wake-up rule <= 50 ns).
XRbm VB_MAIN G VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Cvbm: 1 pF on VB_MAIN filters the mirror diode's and Rbm's noise; tau with the diode's
* 1/gm (~1.7 kohm) is ~2 ns.
XCvbm VB_MAIN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Cgsx: gate-source MIM beside Cgs, 150 fF, so that Cgs + Cgsx ~ 0.35 pF gives Q_in ~2 with
* Lg + Ls (low Q_in keeps S11 <= -7 dB at the band edges and ff_cold).
XCgsx G S sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Caux: couples the main gate's signal to Maux's gate, 1 pF against Maux's ~50 fF of
* sub-threshold Cgs (95% of the swing reaches GA); with Rba it sets GA's tau ~20 ns.
XCaux G GA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Rba: carries VB_AUX to GA, 20 kohm (same reasons as Rbm).
XRba VB_AUX GA VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Cvba: 1 pF on VB_AUX filters the offset resistor's noise.
XCvba VB_AUX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Ccasg: decouples the cascode gate, 2 pF (an AC ground for Mcas up to 10 GHz, so mu >= 1);
* with the cascode replica's 11 to 20 kohm in bias_beta, tau 22 to 40 ns over the corners
* (36 ns at tt; wake-up rule <= 50 ns).
XCcasg CASG VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Rload: de-Qs Ld (Q = 10 alone would give ~50 dB of gain and clip the two tones): 90 ohm sets
* the gain to 16.8 dB at tt and 15.7 to 16.8 dB over the band and the corners (ac), inside the
* 11 to 20 dB the plan allows. Four 360 ohm legs of 5.73 um wide
* res_high_po in parallel (a single leg would be shorter than it is wide); most of the DC
* (about 75%) flows through Ld's 31 ohm loss instead.
XRl1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06
XRl2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06
XRl3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06
XRl4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06

* Cdec: on-chip supply decoupling, 10 pF (-j6.5 ohm at 2.44 GHz), so the bond wire does not
* sit in the output loop (mu >= 1).
XCdec VDD VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
.ends lna_network
