bias_beta start: slow supply ramp

* ramp the supply over 20 us, EN tied to it
Vdd vdd 0 PWL(0 0 20u {vdd})
XB vdd vdd 0 imain irep ioff casg pok bias_beta

* load the outputs as hualna does
* Vm, Vr: ammeters of IMAIN and IREP
Vm imain vbm 0
Vr irep vtop 0
* LM: main mirror diode
XLM vbm vbm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RT0, LR: bias_aux's top string unit over the replica's 8 units as one device
XRT0 vtop vrep 0 sky130_fd_pr__res_high_po w=2.85 l=2.11
XLR vrep vrep 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=4.93 pd=36.7 ps=38.3
* LO: bias_aux's IOFF diode
XLO ioff ioff 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CC: lna_network's 2 pF on CASG
XCC casg 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* KP, KN: POK's receiver
XKP pokb pok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN pokb pok 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(pok) i(Vm) i(Vr)

.control
set num_threads=1
tran 20n 40u 0 50n

* read the settled currents over the last microsecond
meas tran irep_end avg i(Vr) from=39u to=40u
meas tran imain_end avg i(Vm) from=39u to=40u
let irep_ua = irep_end*1e6
let imain_ua = imain_end*1e6
print irep_ua imain_ua

* time IREP into 5 % of its final value, from the ramp's start
let ir = i(Vr)
if irep_end > 20e-6
  let err = abs(ir - irep_end) - 0.05*irep_end
  meas tran tin when err=0 fall=LAST
  let settled_us = tin*1e6
  print settled_us
else
  echo "beta_start: IREP stayed below 20 uA; no settled_us"
end

* read POK at the end
meas tran pok_v find v(pok) at=40u
print pok_v

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
