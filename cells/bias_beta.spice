* bias_beta bias generator
.subckt bias_beta EN VDD VSS IMAIN IREP IOFF CASG POK

* invert EN
* IEP: L = 0.25 um, since short pfets leak at ff 85 C
XIEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* generate the core current
* M1: 0.5 uA/um in weak inversion, L = 1 um for matching
XM1 vgn vgn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* M2: 8 x M1, I*R = n*VT*ln(8)
XM2 vgp vgn vr VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* R: 20 units of 383 ohm, the unit of bias_aux's string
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

* mirror the core current
* RS1: 15 kohm, 0.15 V of degeneration against pfet mismatch
XRS1 VDD s1 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
* P1: L = 0.35 um keeps the pfet threshold low for 1.62 V
XP1 p1 vgp s1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XP1C vgn vcp p1 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* P2: wide-swing cascode diode, VGP 1.2 V below VDD at tt
XRS2 VDD s2 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XP2 p2 vgp s2 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XP2C vgp vcp p2 VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* switch off with EN low
XPOFF vgp EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF vgn enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the cascode gates
XNCP vcp vgn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* RCP: 32 kohm, the mirrors' Vsd near 0.25 V at tt
XRCP VDD pcp VSS sky130_fd_pr__res_high_po w=0.69 l=66.7
* PCP: 4x the cascodes' density to keep the loop gain
XPCP vcp vcp pcp VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* start the core
* SPU: weak pull-up of SU, 1.6 to 4.8 uA
XSPU su enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SSN: copy of M1, pulls SU low above 15 to 45 % of nominal
XSSN su vgn VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* SIN: one-way follower into VGN, 40 to 200 uA at first
XSIN VDD su vgn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SVP: long and weak, IMAIN overshoot within 3 %
XSVP vgp su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SIC: turns the cascodes on before VCP has current
XSIC vcp su VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCL su enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy to the outputs
* IMAIN: 48 uA into the main mirror diode, 20 uA of it PTAT from PMAIN (2 x P2), the rest from PX
XRSM VDD sm VSS sky130_fd_pr__res_high_po w=1.41 l=31.34
XPMAIN pm vgp sm VDD sky130_fd_pr__pfet_01v8 W=20 L=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XPMAINC IMAIN vcp pm VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* sense the lvt threshold
* TS: the lvt devices leak tens of nA at ff 85 C with Vsg = 0, so the sense is cut from VDD with EN low
XTS ts enb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NA: half of M1, 5 uA PTAT into MA
XNA sdr vgn VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MA: lvt, Vsg 0.33 V at tt, 0.49 V at ss -20 C, 0.20 V at ff 85 C, a wider shift than R's
XMA sdr sg ts VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* R2: 46 kohm, Vsg(MA)/R2 = 7.2 uA at tt, set for IMAIN
XR2 ts sg VSS sky130_fd_pr__res_high_po w=0.35 l=45.37
* MB: lvt follower, keeps NA 0.25 V at ss -20 C and 1.46 V
XMB nb sdr sg VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirror the sense current into IMAIN
* NBC, NCC: lvt cascodes that keep NB and NC saturated, so NC does not follow VDD through PG
XNBC nb nb nbs VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* NB, NC: 20/1 at 4x the area of M1 for matching
XNB nbs nb VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XNCC pg nb nc VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XNC nc nb VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* PD: lvt for NCC's headroom, L = 1 um so it does not leak with EN low, 0.1 V of degeneration
XRSD VDD sp VSS sky130_fd_pr__res_high_po w=1.41 l=60.8
XPD pg pg sp VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* PX: 4 x PD, 28 uA at tt
XRSX VDD sx VSS sky130_fd_pr__res_high_po w=1.41 l=14.28
XPX px pg sx VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* PXC: a third of PMAINC's density, for PX's Vsd at 1.46 V
XPXC IMAIN vcp px VDD sky130_fd_pr__pfet_01v8 W=84 L=0.18 nf=42 ad=12.18 as=12.76 pd=96.18 ps=100.76

* switch the sense off with EN low
XDCL sdr enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBCL nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDU pg EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IREP: 10 x P2, 116 uA as built into the replica's 8 units, near Maux's 3.2 uA/um
XRSR VDD sr VSS sky130_fd_pr__res_high_po w=5.73 l=20.05
XPREP pr vgp sr VDD sky130_fd_pr__pfet_01v8 W=100 L=0.35 nf=50 ad=14.5 as=14.62 pd=114.5 ps=115.4
XPREPC IREP vcp pr VDD sky130_fd_pr__pfet_01v8 W=100 L=0.18 nf=50 ad=14.5 as=14.62 pd=114.5 ps=115.4
* IOFF: 1 x P2, 10 uA into bias_aux
XRSO VDD so VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XPOFS po vgp so VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XPOFSC IOFF vcp po VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* CASG: 3 x P2, 30 uA, uncascoded for headroom
XRSC VDD sc VSS sky130_fd_pr__res_high_po w=1.41 l=20.49
XPCAS CASG vgp sc VDD sky130_fd_pr__pfet_01v8 W=30 L=0.35 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64

* bias CASG from a cascode replica
* MC1: 24 uA/um, the density of the main mirror diode and cascode
XMC1 CASG CASG cm VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* RC: 14.2 kohm puts V(cm) at the main device's Vds, 0.43 V at tt
XRC cm VSS VSS sky130_fd_pr__res_high_po w=0.69 l=29

* compare the core current
* M3: replica of M2 on its own R
XM3 x vgn vr3 VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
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

* PK: 1.15 x P2, trips at 0.82 to 0.86 of nominal
XRSK VDD sk VSS sky130_fd_pr__res_high_po w=1.41 l=55.37
XPK pk vgp sk VDD sky130_fd_pr__pfet_01v8 W=11.5 L=0.35 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54
XPKC x vcp pk VDD sky130_fd_pr__pfet_01v8 W=11.5 L=0.18 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54
* hold X low while off or starting
XXCL x enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXSU x su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* invert X
XIXP xb x VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIXN xb x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detect the supply
* SDP, SCP: 8/4 for a small Vsg drift and 14 mV threshold sigma
XSDP sd sd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSCP y sd VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* RD: 470 kohm of the core's R material, 3 mV of threshold per 1 %
XRD1 sd rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po w=0.35 l=58
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po w=0.35 l=58
* stop the sense current with EN low
XSDN rd8 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SR: 5/8 reference, tracks M1 within 3.5 %
XSR y vgn VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* SH, SHS: 12 % more reference until POK, 50 to 70 mV of hysteresis
XSH yh vgn VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XSHS y pokb yh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold Y low while off or starting
XYCL y enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYSU y su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* invert Y
XIYP yb y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIYN yb y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive POK = not (XB or SU or YB)
XNRP1 pk1 xb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRP2 pk2 su pk1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRP3 POK yb pk2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRN1 POK xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN2 POK su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRN3 POK yb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* invert POK for SHS
XIPP pokb POK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPN pokb POK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_beta
