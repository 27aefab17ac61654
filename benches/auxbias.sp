hualna auxbias: aux bias error
.include trim/codes.spice

* set Maux's intended current, all 56 units
* iaux_ua of signoff sim signoff/hualna.toml auxbias --corner tt (nominal, trim code 3), 2026-12-23
.param i_int = 710.29u
.csparam iint = {i_int}

* drive the supply, enable and trim code
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vt2 t2s 0 {trim_b2*vdd}
Rt2 t2s trim2 1k
Vt1 t1s 0 {trim_b1*vdd}
Rt1 t1s trim1 1k
Vt0 t0s 0 {trim_b0*vdd}
Rt0 t0s trim0 1k

* bias the chain, with ammeters on the replica and offset currents
XB en vdd 0 vbm irep ioff casg pok bias_beta
Vrep irep irepm 0
Voff ioff ioffa 0
XA en vdd 0 irepm vrep ioffa vbaux trim2 trim1 trim0 bias_aux

* turn Mmain off (G and S on VSS), so RFOUT carries Maux's current alone
XC 0 ga 0 rfout casg vbm vrep vbaux en vdd 0 0 lna_core
Vout vdd rfout 0
Vga ga 0 0

.control
* read the bias
op
let vb = v(vbaux)
let vb_aux_mv = vb*1e3
let vrep_mv = v(vrep)*1e3
let offset_mv = vrep_mv - vb_aux_mv
let irep_ua = i(vrep)*1e6
let ioff_ua = i(voff)*1e6
print vb_aux_mv
print vrep_mv
print offset_mv
print irep_ua
print ioff_ua

* check for a dead bias
* Code 0 lies about 41 mV above VREP, so the offset may be negative.
let ok_rep = (irep_ua gt 50) and (irep_ua lt 200)
let ok_off = (ioff_ua gt 5) and (ioff_ua lt 20)
let ok_vb = (offset_mv gt -60) and (offset_mv lt 120) and (vb_aux_mv gt 300) and (vb_aux_mv lt 1000)
if ok_rep and ok_off and ok_vb

* set the sweep window
  let vlo = vb - 0.1
  let vhi = vb + 0.1
  set vlo_set = $&vlo
  set vhi_set = $&vhi

* read Maux's current at VB_AUX
  alter vga dc = vb
  op
  let iaux_ua = i(vout)*1e6
  print iaux_ua

* find the gate voltage of the intended current
* Interpolate on ln(I), which is nearly straight in Vg below threshold.
* VB_AUX is read again from the sweep at full precision, since GA does not load the bias.
  dc vga $vlo_set $vhi_set 2m
  let lnratio = ln(i(vout)/iint)
  meas dc vg_int when lnratio=0
  let error_mv = (mean(v(vbaux)) - vg_int)*1e3
  print error_mv
else
  echo "auxbias: bias dead (replica or offset current, or VB_AUX, out of range); no error_mv"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
