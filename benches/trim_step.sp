bias_aux trim_step: VB_AUX step between adjacent trim codes

* set each corner's replica current, offset current and VREP
* irep_ua, ioff_ua and vrep_mv of `signoff sim signoff/hualna.toml auxbias --corner CORNER --samples 0`
* (bias_beta and the core's replica, schematic bias, 2026-12-23); tt is 116 uA and 10 uA
.param irep_nom = {corner_id < 0.5 ? 116.13u : (corner_id < 1.5 ? 88.373u : (corner_id < 2.5 ? 114.41u : (corner_id < 3.5 ? 123.71u : 157.92u)))}
.param ioff_nom = {corner_id < 0.5 ? 9.971u : (corner_id < 1.5 ? 7.6094u : (corner_id < 2.5 ? 9.8332u : (corner_id < 3.5 ? 10.608u : 13.51u)))}
.param vrep_nom = {corner_id < 0.5 ? 0.70277 : (corner_id < 1.5 ? 0.74652 : (corner_id < 2.5 ? 0.69831 : (corner_id < 3.5 ? 0.70316 : 0.66546)))}

* feed the string and the mirror from ideal currents, VREP from a source
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Irep 0 IREP {irep_nom}
Ioff 0 IOFF {ioff_nom}
Vrep VREP 0 {vrep_nom}

* decode the swept code onto the trim pins
* The sweep value is lifted by a quarter so that floor() never lands just below a whole code.
Vcode code 0 0
Bt2 TRIM2 0 V = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bt1 TRIM1 0 V = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bt0 TRIM0 0 V = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))

XDUT EN VDD 0 IREP VREP IOFF VB_AUX TRIM2 TRIM1 TRIM0 bias_aux

.control
* step through the eight codes
dc vcode 0 7 1
let vb = v(vb_aux)

* take the drop from each code to the next
* A rise, or no drop, is the smallest step, so a non-monotonic code shows here.
if length(vb) = 8
  let step = (vb[0,6] - vb[1,7]) * 1e3
  let step_min_mv = vecmin(step)
  let step_max_mv = vecmax(step)
  print step_min_mv
  print step_max_mv
else
  echo "trim_step: the sweep stopped before code 7; no step figures"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
