hualna supply: off current (EN low, CLK running) and supply power (EN high, settled)
* The whole macro with the sequencer as the kit's transistor-level cells (so the off current
* includes the logic's). RFIN through 50 ohm to ground, no tone. CLK runs at 32 MHz throughout
* (100 ps edges, 100 ohm source). EN low until 2 us, then high (100 ps edge, 1 kohm source).
* off_ua: mean supply current over 1.0 to 2.0 us (32 whole clock periods, EN low).
* on_mw: mean supply power over 3.5 to 4.0 us (16 whole periods; READY rises near 3.53 us, so
* the first 30 ns still hold counted clocks, whose logic current, about 6 uA, is under 0.2% of
* the supply's 2.6 mA).
* rfin_off_mv: RFIN's DC level with EN low (the macro holds it at 0 V through Rin).
* The main branch current must reach half its nominal once enabled, or no power is printed.
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
Vs src 0 0
Rs src RFIN 50
Ven ens 0 pwl(0 0 2u 0 2.0001u {vdd})
Ren ens EN 1k
Vclk clks 0 pulse(0 {vdd} 7n 100p 100p {15.625n-100p} 31.25n)
Rclk clks CLK 100
.save i(Vdd) v(VDD) v(RFIN) v(READY) v(xdut.xls.m)
.control
tran 0.1n 4u 0 0.5n
meas tran iavg_off avg i(Vdd) from=1.0u to=2.0u
let psup = -i(Vdd)*v(VDD)
meas tran pavg_on avg psup from=3.5u to=4.0u
meas tran rfin_off avg v(RFIN) from=1.0u to=2.0u
let imain = v(xdut.xls.m) / (2*pi*2.44e9*0.6e-9/10)
meas tran imain_on avg imain from=3.5u to=4.0u
let off_ua = -iavg_off*1e6
let rfin_off_mv = rfin_off*1e3
let imain_ma = imain_on*1e3
print off_ua
print rfin_off_mv
print imain_ma
if imain_on > 0.9e-3
  let on_mw = pavg_on*1e3
  print on_mw
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no power figure"
end
.endc
.end
