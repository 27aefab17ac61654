* bias_beta -- weak-inversion beta multiplier with start-up, mirror
* outputs, cascode-gate bias and a bias-good flag (POK)
*
* Core: M1 (1x, diode) and M2 (8x, resistor R in its source) in weak
* inversion, closed by a 1:1 PMOS mirror. Then I*R = n*VT*ln(8), so the
* core current is PTAT over R (10 uA at tt) and gm(M1) = ln(8)/R: a
* constant-gm bias in the weak-inversion sense.
* Outputs: PMOS copies of the mirror's input (gate VGP), each with the
* same L = 0.35 um and 2 um fingers, a source resistor scaled by 1/ratio
* (0.15 V at tt) and, but for CASG's, a wide-swing cascode (gate VCP):
*   IMAIN  4.8x  48 uA  into the main device's mirror diode (lna_core)
*   IREP    50x 500 uA  into the replica diode (lna_core)
*   IOFF     1x  10 uA  into the NMOS diode of bias_aux
*   CASG     3x  30 uA  into a cascode replica over a resistor
* POK is high when EN is high, the start-up has let go, the core
* current is above ~0.84 of its nominal (0.82..0.86 over the corners)
* and VDD is above ~1.48 V (1.43..1.52 V over the corners, 50..70 mV of
* hysteresis): above the supply at which the gain has settled, with
* margin (see the supply detector below).
* EN low: VGP is pulled to VDD, VGN to VSS and the start-up node SU to
* VSS: no bias current flows (~1 nA left at ff 85 C) and POK is low.
*
.subckt bias_beta EN VDD VSS IMAIN IREP IOFF CASG POK

* ---- enable inverter: ENB = not EN (no static current)
XIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet L = 0.25: at 0.15 um the kit's pfet leaks ~45 nA/um at ff 85 C
XIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- core
XM1 vgn vgn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* M1: diode, 0.5 uA/um: weak inversion (gm/Id ~20 /V); L = 1 for matching
XM2 vgp vgn vr VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* M2: 8 x M1 (same 10 um finger), deeper in weak inversion; ln(8) sets I*R
* R: 20 units of res_high_po 2.85 x 2.11 um (~383 ohm each, 7.66 kohm),
* the same unit as bias_aux's offset string, which so tracks it
XRB01 vr rb1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB02 rb1 rb2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB03 rb2 rb3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB04 rb3 rb4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB05 rb4 rb5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB06 rb5 rb6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB07 rb6 rb7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB08 rb7 rb8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB09 rb8 rb9 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB16 rb15 rb16 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB17 rb16 rb17 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB18 rb17 rb18 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB19 rb18 rb19 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRB20 rb19 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=2.11

XRS1 VDD s1 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
* RS1: 15 kohm source degeneration, 0.15 V at 10 uA: the kit's pfet
* mismatch (7 % in current for a 10/0.35 pair) falls to ~1.3 %
XP1 p1 vgp s1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* P1: mirror device feeding M1; L = 0.35: the kit's pfet threshold rises
* to ~1 V at longer L, which leaves no headroom at 1.62 V
XP1C vgn vcp p1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* P1C: cascode: P1's Vsd stays at ~0.25 V whatever VDD does
XRS2 VDD s2 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XP2 p2 vgp s2 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XP2C vgp vcp p2 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* RS2, P2, P2C: the mirror's input, a wide-swing cascode diode (P2's gate
* on P2C's drain): VDD - VGP ~1.2 V at tt, ~1.25 V at ss -20 C; P2's Vsd
* (0.17..0.33 V over corners) equals that of every cascoded copy

* ---- off switches (EN low)
XPOFF vgp EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* POFF: pulls VGP to VDD with EN low: every PMOS output off
XNOFF vgn enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOFF: holds VGN at VSS with EN low: M1, M2 and their copies off

* ---- cascode gate: VCP = VDD - I*RCP - Vsg(PCP)
XNCP vcp vgn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* NCP: 1 x M1: sinks the core current (10 uA) from the VCP diode
XRCP VDD pcp VSS sky130_fd_pr__res_high_po w=0.69 l=66.7
* RCP: 32 kohm, 0.32 V at 10 uA (PTAT): mirror devices' Vsd =
* I*RCP + (~0.08 V, PCP's extra Vsg) - I*RS (0.15 V) ~ 0.25 V at tt
XPCP vcp vcp pcp VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PCP: diode, same L and body bias as the cascodes but 4x their current
* density, so a cascode could pass 4x its share: it never limits the
* loop (a cascode biased 1:1 from the core holds the loop gain at 1 and
* lets the core rest at any current). L = 0.18 (short): lower Vsg, VCP
* stays >= 0.15 V at ss -20 C and 90 % of 1.62 V

* ---- start-up: senses the zero-current state at DC, injects until the
* core carries a fair share of its current, then lets go
XSPU su enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SPU: weak pull-up of SU, ~1.6..4.8 uA over corners, on only with EN high
XSSN su vgn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* SSN: sense, a copy of M1 (10 uA at nominal, >= 2x SPU at every corner):
* it beats SPU once the core carries more than ~15..45 % of nominal, and
* then holds SU within ~25 mV of VSS
XSIN VDD su vgn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SIN: injection into VGN while SU is high (40..200 uA at first): a
* follower from VDD, one way only (it can never pull VGN down); off once
* SU falls below VGN + Vth. VGN carries ~3.5 pF of gates.
XSVP vgp su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SVP: injection on the mirror's side, pulls VGP down (6..18 uA) while SU
* is high: the ~2 pF on VGP would take ~200 ns to fall on M2's current
* alone. Long and weak, so that VGP does not overshoot (IMAIN peaks <= 3 %
* above its final value)
XSIC vcp su VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SIC: pulls VCP to VSS while SU is high, so the cascodes conduct before
* the VCP branch has current of its own
XSCL su enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SCL: holds SU low with EN low, so SIN, SVP and SIC stay off

* ---- outputs (gate VGP), source resistors = 15 kohm / ratio
XRSM VDD sm VSS sky130_fd_pr__res_high_po w=1.41 l=12.35
XPMAIN pm vgp sm VDD sky130_fd_pr__pfet_01v8 W=48 L=0.35 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XPMAINC IMAIN vcp pm VDD sky130_fd_pr__pfet_01v8 W=48 L=0.18 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
* IMAIN: 24 fingers = 4.8 x P2, RSM 3.125 kohm: 48 uA into a ~0.84 V
* diode; cascoded: within 2.5 % from 90 % to 100 % of VDD
XRSR VDD sr VSS sky130_fd_pr__res_high_po w=5.73 l=4.01
XPREP pr vgp sr VDD sky130_fd_pr__pfet_01v8 W=500 L=0.35 nf=250 ad=72.5 as=73.08 pd=572.5 ps=577.1
XPREPC IREP vcp pr VDD sky130_fd_pr__pfet_01v8 W=500 L=0.18 nf=250 ad=72.5 as=73.08 pd=572.5 ps=577.1
* IREP: 250 fingers = 50 x P2, RSR 300 ohm (wide, so its heads stay a
* small share): 500 uA into the replica (~0.71 V). Needs ~0.5 V
* (degeneration, mirror Vsd, cascode Vdsat): 0.87 V is left at ss -20 C
* and 1.62 V
XRSO VDD so VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XPOFS po vgp so VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XPOFSC IOFF vcp po VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* IOFF: 1 x P2, as RS2/P2: 10 uA into bias_aux, cascoded
XRSC VDD sc VSS sky130_fd_pr__res_high_po w=1.41 l=20.49
XPCAS CASG vgp sc VDD sky130_fd_pr__pfet_01v8 W=30 L=0.35 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
* CASG source: 3 x P2, RSC 5 kohm: 30 uA (20 uA would give ~55 ns with
* 2 pF); no cascode: CASG sits only ~0.25..0.7 V below VDD, and a few %
* of this current move CASG by ~10 mV

* ---- cascode gate: replica of the cascode over a resistor
XMC1 CASG CASG cm VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* MC1: 30 uA in 1.26 um = 24 uA/um, the density of the main mirror diode
* and of the cascode (2/0.15 at 48 uA; the cascode is as wide as the main
* device), with its source (and body effect) where the cascode's is: so
* the cascode's source sits near V(cm), whatever its threshold
XRC cm VSS VSS sky130_fd_pr__res_high_po w=0.69 l=29
* RC: 14.2 kohm: V(cm) = 30 uA * RC ~0.43 V at tt, the main device's Vds;
* PTAT (I*R is n*VT*ln(8)*RC/R), so it grows with Vdsat at 85 C.
* Small-signal stack resistance ~15..19 kohm: 29..40 ns with 2 pF

* ---- POK: current comparator
XM3 x vgn vr3 VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* M3: replica of M2 with its own R (same units): at the VGN that M1 sets,
* it draws what M2 would. Below nominal the degenerated device draws more
* than M1 (up to 8x at zero current); at nominal about the same (~3 %
* more, from its higher Vds)
XRK01 vr3 rk1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK02 rk1 rk2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK03 rk2 rk3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK04 rk3 rk4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK05 rk4 rk5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK06 rk5 rk6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK07 rk6 rk7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK08 rk7 rk8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK09 rk8 rk9 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK10 rk9 rk10 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK11 rk10 rk11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK12 rk11 rk12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK13 rk12 rk13 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK14 rk13 rk14 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK15 rk14 rk15 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK16 rk15 rk16 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK17 rk16 rk17 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK18 rk17 rk18 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK19 rk18 rk19 VSS sky130_fd_pr__res_high_po w=2.85 l=2.11
XRK20 rk19 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=2.11

XRSK VDD sk VSS sky130_fd_pr__res_high_po w=1.41 l=55.37
XPK pk vgp sk VDD sky130_fd_pr__pfet_01v8 W=11.5 L=0.35 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54
XPKC x vcp pk VDD sky130_fd_pr__pfet_01v8 W=11.5 L=0.18 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54
* PK: 1.15 x P2 (RSK 13 kohm) against M3: X rises when I(M3) < 1.15 I,
* measured at 0.82..0.86 of the nominal core current over the corners;
* at nominal the margin is ~11 %, against ~2 % (1 sigma) of mismatch
XXCL x enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XCL: X low with EN low
XXSU x su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XSU: X low while the start-up injects (SVP then drives PK above the
* core current), so X starts from low when SU lets go
XIXP xb x VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIXN xb x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IX: XB = not X

* ---- supply detector: POK also waits for a supply the gain can use
* The core current is good from ~1.2..1.3 V on, but the gain still lacks
* cascode and mirror headroom there: it comes within 1 dB of its final
* value only at 1.28..1.36 V over the corners (100 us ramp). That edge is
* soft (several devices leave triode one after another), so a replica of
* one of them would fire at that device's edge with no margin to spare;
* a stack of thresholds (Vsg + Vgs) moves ~0.2 V over the corners. This
* compares VDD with Vsg(PMOS) + PTAT instead: a threshold with its own
* margin above 1.36 V and below the lowest supply, 1.62 V.
* Sense branch: SDP (PMOS diode from VDD) over RD to VSS carries
* Is = (VDD - Vsg)/RD; its copy SCP sources Is into Y against SR, a copy
* of the core current (0.5..0.9 uA, n*VT*ln(8)/R scaled). Y rises when
* Is > I(SR), i.e. VDD > Vsg + I(SR)*RD. RD is the core's R material, so
* I(SR)*RD (0.25..0.37 V) is PTAT whatever the resistor corner; it
* offsets most of Vsg's fall with temperature (1.03..1.17 V). Threshold
* on a 100 us ramp, rising / falling (V):
*   tt 1.48 / 1.42   ss -20 C 1.50 / 1.46   ss 85 C 1.43 / 1.37
*   ff -20 C 1.52 / 1.46   ff 85 C 1.44 / 1.38
* mismatch: 13..15 mV sigma at every corner (30 samples each). So POK is
* high with >= 0.116 V (8 sigma) to spare at each corner's own supply
* (1.62, 1.8, 1.98 V) and rises 0.07 V (ff 85 C) to 0.17 V above the
* supply at which the gain is within 1 dB of final (ramp bench). Draws 1.4..3.0 uA at
* the corners' own supplies (Is + I(SR)), nothing with EN low.
XSDP sd sd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSCP y sd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* SDP, SCP: sense diode and its 1:1 copy. L = 4: Vsg ~1.1 V (of the
* 1.48 V) with a smaller fall with temperature than at L = 0.35, so the
* PTAT share (and RD) stays small; 32 um2 each for mismatch (a 2/0.35
* pair gave ~18 % current sigma, ~75 mV of threshold sigma)
XRD1 sd rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po w=0.35 l=58
* RD: 8 x 58 um of 0.35 um res_high_po, ~470 kohm at tt (sets the
* threshold: +1 % of RD is ~+3 mV)
XSDN rd8 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SDN: no sense current with EN low
XSR y vgn VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* SR: reference on VGN, ~0.07 of the core current. 5/8: its ratio to M1
* holds within +-3.5 % over the corners (a 0.5/2 unit: +-20 %, which
* moved the threshold 0.2 V from ss to ff)
XSH yh vgn VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XSHS y pokb yh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SH, SHS: hysteresis: SH adds ~12 % to the reference while POK is low,
* so the threshold falls by 50..70 mV once POK is high. Positive feedback
* through POKB: Y snaps; one rise, no chatter on a 1 ms ramp with 10 mV
* of ripple
XYCL y enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* YCL: Y low with EN low
XYSU y su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* YSU: Y low while the start-up injects (as XSU for X). Without it Y sits
* high until the core runs (Is ~20 nA at 0.8 V, ss 85 C, against no
* reference yet), and in 2 of 20 mismatch samples at ss 85 C a glitch of
* X at ~0.78 V, as SU let go, passed to POK; with YSU, none in 30
* samples at any corner
XIYP yb y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIYN yb y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IY: YB = not Y

* ---- POK = not (XB or SU or YB)
XNRP1 pk1 xb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRP2 pk2 su pk1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRP3 POK yb pk2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRN1 POK xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN2 POK su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN3 POK yb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR3: POK high only when the core current is good (X), the start-up
* has let go (SU) and the supply is enough (Y); rail to rail into ~5 fF.
* POK feeds back only into the detector's own reference (hysteresis),
* never into the bias
XIPP pokb POK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPN pokb POK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IP: POKB = not POK, for the hysteresis switch SHS

.ends bias_beta
