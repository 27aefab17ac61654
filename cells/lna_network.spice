* lna_network passives
.subckt lna_network RFIN A G S GA VB_MAIN VB_AUX CASG RFOUT VDD VSS

* match the input
* Each MIM top plate (c0) is on the node that best takes its parasitic.
* Cin: 2 pF DC block, its -j33 ohm taken into Lg's resonance
XCin A RFIN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* Rin: 20 kohm holds RFIN at 0 V in both states, < 0.1 dB of NF
XRin RFIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Cgsx: ~55 fF for Q_in ~2 beside the aux's gate load
XCgsx G S sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0

* bias the main gate
* Rbm: 10 kohm, 25x the gate's resonant impedance; with Rba, 160 ns on the 8 pF Caux
XRbm VB_MAIN G VSS sky130_fd_pr__res_high_po w=0.35 l=9.5
* Cvbm: 1 pF filters the mirror diode's and Rbm's noise
XCvbm VB_MAIN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bias the aux gate
* Caux: 8 pF, 0.96 of V(G) into GA's ~300 fF; 4 pF left Maux's IM3 short of the main stage's
XCaux G GA sky130_fd_pr__cap_mim_m3_1 w=63.0 l=63.0
* Rba: 10 kohm, as Rbm
XRba VB_AUX GA VSS sky130_fd_pr__res_high_po w=0.35 l=9.5
* Cvba: 1 pF filters the offset string's noise
XCvba VB_AUX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* decouple the cascode gate
* Ccasg: 2 pF, AC ground for Mcas up to 10 GHz
XCcasg CASG VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* load the drain
* Rload: four 360 ohm legs, 90 ohm for 15 to 17 dB of gain
XRl1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06
XRl2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06
XRl3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06
XRl4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=5.06

* decouple the supply
* Cdec: 10 pF, -j6.5 ohm at 2.44 GHz
XCdec VDD cdm sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
* Rcdm: 14.5 ohm damps Cdec against the bond wires
XRcdm cdm VSS sky130_fd_pr__res_generic_po w=10 l=3
.ends lna_network
