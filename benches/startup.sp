hualna startup: bias start-up

* drive the supply, set per case in .control
.param tr=10n vfrac0=0 toff=1 ton=2
Vdd vdd 0 PWL(0 {vfrac0*vdd} {tr} {vdd})
* EN follows VDD, low from toff to ton in case 3
Ven ens 0 PWL(0 {vfrac0*vdd} {tr} {vdd} {toff} {vdd} {toff+100p} 0 {ton} 0 {ton+100p} {vdd})
Ren ens en 1k

* place the bias cells
XB en vdd 0 imain irep ioff casg pok bias_beta
XA en vdd 0 irep vrep ioff vbaux 1 0 0 bias_aux
* trim code 4, no effect on start-up
Vt1 1 0 PWL(0 {vfrac0*vdd} {tr} {vdd})

* load the bias as lna_core does
* Vm: ammeter of IMAIN
Vm imain vbm 0
* LM: main mirror diode
XLM vbm vbm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LR: the replica's 8 units as one device
XLR vrep vrep 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=4.93 pd=36.7 ps=38.3
* CC: lna_network's 2 pF on CASG
XCC casg 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* PD: lna_core's CASG pull-down
XPD casg enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IP, IN: EN inverter
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN enb en 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* KP, KN: POK's receiver, about 5 fF
XKP pokb pok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN pokb pok 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* CP: 0.2 pF of the aux gate network
XCP vbaux 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start case 4 from zero current
.nodeset v(xb.vgp)={vdd} v(xb.vcp)={vdd} v(xb.vgn)=0 v(xb.su)={vdd}

.save v(vdd) v(en) v(pok) i(vm)

.control
set num_threads=1
let tstart = vector(3)
let started = vector(3)

* run case 1, a 10 ns ramp
* Each case is timed from the later of EN rising and VDD at 90 %.
alterparam tr=10n
alterparam vfrac0=0
alterparam toff=1
alterparam ton=2
reset
tran 0.2n 4u 0 2n
let im = i(vm)
let ifin = im[length(im)-1]
if ifin > 15e-6
  let err = abs(im - ifin) - 0.05*ifin
  meas tran tin1 when err=0 fall=LAST
  let tstart[0] = max((tin1 - 9n)*1e9, 0)
  let started[0] = 1
else
  echo "startup: case 1 (10 ns ramp) did not start"
end

* run case 2, a 100 us ramp, and read POK
alterparam tr=100u
reset
tran 20n 115u 0 50n
let im = i(vm)
let ifin = im[length(im)-1]
if ifin > 15e-6
  let err = abs(im - ifin) - 0.05*ifin
  meas tran tin2 when err=0 fall=LAST
  let tstart[1] = max((tin2 - 90u)*1e9, 0)
  let started[1] = 1
  let vpk = v(pok)
  let vdp = v(vdd)
  let pkrel = vpk - 0.5*vdp - 0.1
  if vecmax(pkrel) > 0
    meas tran tpok when pkrel=0 rise=LAST
    meas tran ipok find im at=tpok
    let pok_frac = ipok/ifin
    print pok_frac
  else
    echo "startup: POK never rose in the 100 us ramp"
  end
else
  echo "startup: case 2 (100 us ramp) did not start"
end

* run case 3, EN low from 3 to 5 us
alterparam tr=10n
alterparam toff=3u
alterparam ton=5u
reset
tran 0.2n 9u 0 2n
let im = i(vm)
let ifin = im[length(im)-1]
if ifin > 15e-6
  let err = abs(im - ifin) - 0.05*ifin
  meas tran tin3 when err=0 fall=LAST
  let tstart[2] = max((tin3 - 5u - 50p)*1e9, 0)
  let started[2] = 1
else
  echo "startup: case 3 (EN toggle) did not start"
end

* run case 4, an operating point
alterparam vfrac0=1
alterparam toff=1
alterparam ton=2
reset
op
let imop = i(vm)
if imop > 15e-6
  let op_on = 1
  print op_on
else
  echo "startup: the .op stayed in the zero-current state"
end

* print the figures
if vecmin(started) > 0.5
  let start_ns = vecmax(tstart)
  let start_fast_ns = tstart[0]
  let start_ramp_ns = tstart[1]
  let start_toggle_ns = tstart[2]
  print start_fast_ns start_ramp_ns start_toggle_ns
  print start_ns
else
  echo "startup: FAILED, a case never started; no start_ns"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
