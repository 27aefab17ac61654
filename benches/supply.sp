hualna supply: off current and power
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
Vs src 0 0
Rs src RFIN 50

* hold EN low until 2 us, clock at 32 MHz
Ven ens 0 pwl(0 0 2u 0 2.0001u {vdd})
Ren ens EN 1k
Vclk clks 0 pulse(0 {vdd} 7n 100p 100p {15.625n-100p} 31.25n)
Rclk clks CLK 100
.save i(Vdd) v(VDD) v(RFIN) v(READY) v(xdut.xls.m) v(xdut.sa) v(VSSM)
.control
option klu
tran 0.1n 4u 0 0.5n

* measure the off current over 32 periods
meas tran iavg_off avg i(Vdd) from=1.0u to=2.0u
meas tran rfin_off avg v(RFIN) from=1.0u to=2.0u
let off_ua = -iavg_off*1e6
let rfin_off_mv = rfin_off*1e3
print off_ua
print rfin_off_mv

* measure the power over 16 periods after READY
* The window's first 30 ns still count clocks, about 6 uA against 2.6 mA.
let psup = -i(Vdd)*v(VDD)
meas tran pavg_on avg psup from=3.5u to=4.0u
let imain = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10)
meas tran imain_on avg imain from=3.5u to=4.0u
let imain_ma = imain_on*1e3
print imain_ma
if imain_on > 0.9e-3
  let on_mw = pavg_on*1e3
  print on_mw
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no power figure"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
