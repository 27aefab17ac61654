hualna ac: gain and S11
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k
.save v(RFIN) v(RFOUT) v(src) v(xdut.xls.m) v(xdut.sa) v(VSSM)
.control
set wr_singlescale
set wr_vecnames

* measure on an ideal supply
* skip a dead bias, under half of 1.8 mA
op
let imain_ma = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10) * 1e3
print imain_ma
if imain_ma > 0.9
  ac lin 35 2.400e9 2.4835e9
  wrdata ac.dat v(RFIN) v(RFOUT) v(src)
  ac dec 40 0.1e9 10e9
  wrdata ac_wide.dat v(RFIN) v(RFOUT) v(src)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* measure with bond wires
alterparam bond = 1
reset
op
let imain_bond_ma = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10) * 1e3
print imain_bond_ma
if imain_bond_ma > 0.9
  ac lin 35 2.400e9 2.4835e9
  wrdata ac_bond.dat v(RFIN) v(RFOUT) v(src)
  ac dec 40 0.1e9 10e9
  wrdata ac_bond_wide.dat v(RFIN) v(RFOUT) v(src)
else
  echo "bias dead with bond wires; no figures"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
