* bias_aux -- bias of the auxiliary (sub-threshold) device:
*   VB_AUX = VREP - IOFF * R_off(TRIM),  R_off = (7 + code) units
*
* IOFF (10 uA at tt, a 1x copy of the beta multiplier's core current) goes
* into an NMOS diode and is mirrored 1:1 to a sink. A string of 14
* res_high_po units hangs from VREP; VB_AUX is its bottom end. The sink
* draws its current out of the string at tap tK (K = the code), through a
* three-level tree of nfet switches decoded from TRIM2..0 (TRIM2 the MSB).
* No current flows in the string below the tap, so VB_AUX = V(tK) =
* VREP - IOFF * R_u * (7 + K), exactly one unit per code: monotonic at
* every corner. The switches carry the sink's current but sit in series
* with it (a current source), so their resistance does not enter the
* offset; VB_AUX sees the string (~5.4 kohm) as its source resistance.
* The unit is the beta multiplier's resistor unit (20 of them; 2.85 x
* 2.11 um, ~383 ohm), so
*   offset = (I*R of the core) * (7 + code) / 20,
* and I*R of the weak-inversion core is n*VT*ln(8): the offset is PTAT,
* ~3.8 mV per code at 27 C, 26.6 mV (code 0) to 53.2 mV (code 7).
* EN low: the diode's gate is held at VSS, so the sink is off (also
* against the leakage of the IOFF source at ff 85 C): VB_AUX = VREP.
*
.subckt bias_aux EN VDD VSS VREP IOFF VB_AUX TRIM2 TRIM1 TRIM0

* ---- enable inverter
XIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet L = 0.25 for low leakage (0.15 um leaks ~45 nA/um at ff 85 C)
XIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- 1:1 mirror
XMD IOFF IOFF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MD: diode, 2.5 uA/um, ~0.76 V at tt; L = 2 for matching and output
* resistance (the sink's drain sits 0.1..0.3 V below the diode)
XMS sk IOFF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MS: sink, same as MD; its drain SK is the root of the switch tree
XMCL IOFF enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MCL: holds the diode (and the sink's gate) at VSS with EN low

* ---- offset string: 14 units w=2.85 l=2.11 (~383 ohm), VREP down to VB_AUX
XRO01 VREP r1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO02 r1 r2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO03 r2 r3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO04 r3 r4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO05 r4 r5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO06 r5 r6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRO07 r6 t0 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
* RO01..07: the fixed part, 7 units (26.6 mV at tt)
XRT1 t0 t1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRT7 t6 VB_AUX VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
* RT1..7: one unit per code; tap tK is code K, t7 is VB_AUX itself

* ---- trim inverters: trimxb = not TRIMx
XIT2P trim2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT2N trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P trim1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT1N trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0P trim0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT0N trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- tap selection tree: nfet switches 2/0.15, gate at VDD when on.
* Each passes 10 uA with its source at the lower side: the chain settles
* like a cascode, SK >= ~0.45 V at ss -20 C and 90 % of 1.62 V, so the
* sink stays saturated
* level 0 (TRIM0): t(2j) or t(2j+1) -> a(j)
XS00L t0 trim0b a0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS00H t1 TRIM0 a0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS01L t2 trim0b a1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS01H t3 TRIM0 a1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS02L t4 trim0b a2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS02H t5 TRIM0 a2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS03L t6 trim0b a3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS03H VB_AUX TRIM0 a3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level 1 (TRIM1): a(2j) or a(2j+1) -> b(j)
XS10L a0 trim1b b0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10H a1 TRIM1 b0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11L a2 trim1b b1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS11H a3 TRIM1 b1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level 2 (TRIM2): b0 or b1 -> SK, the sink
XS2L b0 trim2b sk VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2H b1 TRIM2 sk VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_aux
