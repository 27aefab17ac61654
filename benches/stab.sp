hualna stab: Edwards-Sinsky mu
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Vp2 p2 0 dc 0 ac 0
Rp2 p2 p2b 50
Cp2 p2b RFOUT 1u
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k
.save v(RFIN) v(RFOUT) v(xdut.xls.m) v(xdut.sa) v(VSSM)
.control
set wr_singlescale
set wr_vecnames

* measure on an ideal supply
* Skip a dead bias, whose passive two-port would show mu > 1.
op
let imain_ma = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10) * 1e3
print imain_ma
if imain_ma > 0.9
  ac dec 40 0.1e9 10e9
  wrdata stab1.dat v(RFIN) v(RFOUT)
  alter @Vs[acmag] = 0
  alter @Vp2[acmag] = 1
  ac dec 40 0.1e9 10e9
  wrdata stab2.dat v(RFIN) v(RFOUT)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* measure with bond wires
alterparam bond = 1
reset
alter @Vs[acmag] = 1
alter @Vp2[acmag] = 0
op
let imain_bond_ma = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10) * 1e3
print imain_bond_ma
if imain_bond_ma > 0.9
  ac dec 40 0.1e9 10e9
  wrdata stab_bond1.dat v(RFIN) v(RFOUT)
  alter @Vs[acmag] = 0
  alter @Vp2[acmag] = 1
  ac dec 40 0.1e9 10e9
  wrdata stab_bond2.dat v(RFIN) v(RFOUT)
else
  echo "bias dead with bond wires; no figures"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
