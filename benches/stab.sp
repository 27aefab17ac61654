hualna stab: Edwards-Sinsky mu of the two-port RFIN to RFOUT, 0.1 to 10 GHz
* Two AC runs with 50-ohm ports at RFIN (source EMF E1) and at RFOUT (E2, through a bench DC
* block), the 150 fF gate load in place: run 1 drives port 1, run 2 port 2. The post script forms
* S11 = 2 V1/E1 - 1, S21 = 2 V2/E1, S12 = 2 V1/E2, S22 = 2 V2/E2 - 1 and mu. A dead bias (main
* branch current below half its nominal 1.8 mA) writes no data: an unbiased two-port is passive
* and would show mu > 1.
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
.save v(RFIN) v(RFOUT) v(xdut.xls.m)
.control
op
let imain = v(xdut.xls.m) / (2*pi*2.44e9*0.6e-9/10)
let imain_ma = imain*1e3
print imain_ma
if imain > 0.9e-3
  set wr_singlescale
  set wr_vecnames
  ac dec 40 0.1e9 10e9
  wrdata stab1.dat v(RFIN) v(RFOUT)
  alter @Vs[acmag] = 0
  alter @Vp2[acmag] = 1
  ac dec 40 0.1e9 10e9
  wrdata stab2.dat v(RFIN) v(RFOUT)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end
.endc
.end
