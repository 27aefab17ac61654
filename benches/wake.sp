hualna wake: EN under a tone
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq.vvp"]
+ delay=0.6n
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include logic/wake_seq_cosim.spice

* drive the tone, EN at 100 ns and CLK
.param ptone = 0.02
Vtone src 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Rs src RFIN 50
Ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
Ren ens EN 1k
Vclk clks 0 pulse(0 {vdd} 7n 100p 100p {15.625n-100p} 31.25n)
Rclk clks CLK 100
.save v(RFOUT) v(RFIN) v(EN) v(READY) v(xdut.xls.m) v(xdut.sa) v(VSSM)
.control
option klu

* run one transient, as d_cosim cannot run twice
* READY can take 1.6 us after EN. The run stops once READY has risen and goes on for the
* 100 ns over which the gain is read, so its length follows the corner.
* A 20 ps step at the default reltol reads the gain 0.11 dB under a 10 ps step at reltol 1e-4
* and costs about half as much; settling and READY do not move.
stop when v(READY) > 0.8
tran 10p 2.0u 0 20p
let t_stop = time[length(time) - 1]
let t_end = t_stop + 120n
set t_end_set = $&t_end
if t_stop < 1.99u
  delete all
  stop when time > $t_end_set
  resume
end

* check the final main branch current
let t_last = time[length(time) - 1]
let t_from = t_last - 100n
set t_from_set = $&t_from
set t_last_set = $&t_last
let imain = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10)
meas tran imain_end avg imain from=$t_from_set to=$t_last_set
let imain_ma = imain_end*1e3
print imain_ma
if imain_end > 0.9e-3
  set wr_singlescale
  set wr_vecnames
  wrdata wake.dat v(RFOUT) v(RFIN) v(EN) v(READY)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
