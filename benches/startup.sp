hualna startup: bias_beta start-up on a fast ramp, a slow ramp, EN toggled, and DC from zero
* Timed from the later of EN rising and VDD at 90 %; a case whose IMAIN ends below 15 uA has
* not started and gives no start_ns.

* ---- stimulus; the parameters are changed per case in .control
.param tr=10n vfrac0=0 toff=1 ton=2
Vdd vdd 0 PWL(0 {vfrac0*vdd} {tr} {vdd})
* EN source: follows VDD (cases 1, 2, 4: EN tied to VDD) and can go low at
* toff and high again at ton with 100 ps edges (case 3)
Ven ens 0 PWL(0 {vfrac0*vdd} {tr} {vdd} {toff} {vdd} {toff+100p} 0 {ton} 0 {ton+100p} {vdd})
Ren ens en 1k

* ---- the bias cells
XB en vdd 0 imain irep ioff casg pok bias_beta
XA en vdd 0 irep ioff vbaux 1 0 0 bias_aux
* trim code 4 (TRIM2 = 1): start-up does not depend on it
Vt1 1 0 PWL(0 {vfrac0*vdd} {tr} {vdd})

* ---- loads of lna_core, as kit devices
Vm imain vbm 0
* Vm: ammeter of IMAIN
XLM vbm vbm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LM: the main device's mirror diode
XLR irep irep 0 0 sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=64 ad=18.56 as=18.85 pd=146.6 ps=148.9
* LR: the replica, 32 x (4 um, nf = 2) in parallel, as one device
XCC casg 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* CC: 2 pF MIM on CASG (lna_network's)
XPD casg enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD: CASG pull-down of lna_core, gated by EN-bar
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN enb en 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* IP/IN: the inverter making EN-bar
XKP pokb pok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN pokb pok 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* KP/KN: POK's load, the sequencer's input inverter (~5 fF)
XCP vbaux 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CP: ~0.2 pF on VB_AUX (gate network of the auxiliary device)

* ---- case 4: start the .op from the zero-current state
.nodeset v(xb.vgp)={vdd} v(xb.vcp)={vdd} v(xb.vgn)=0 v(xb.su)={vdd}

.save v(vdd) v(en) v(pok) i(vm)

.control
set num_threads=1
let tstart = vector(3)
let started = vector(3)

* ---- case 1: 10 ns ramp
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

* ---- case 2: 100 us ramp, EN tied to VDD; POK must wait for the bias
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

* ---- case 3: EN high (settles), low at 3 us, high at 5 us; timed from 5 us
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

* ---- case 4: operating point from the zero-current nodeset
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

* ---- figures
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

* CPU seconds for the run record
shell sh $ROOT/benches/cpu.sh
.endc
.end
