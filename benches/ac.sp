hualna ac: voltage gain from the RFIN pin to RFOUT and S11, 2.400 to 2.4835 GHz
* RFIN is driven from a 50-ohm source of EMF Vs (AC 1 V); S11 = 2 V(RFIN)/Vs - 1. EN is high
* through 1 kohm, CLK held low through 1 kohm; the sequencer is the kit's transistor-level cells.
* The main branch current (through Ls's loss resistor) must be at least half its nominal
* 1.8 mA (tt), or the deck writes no data and the post script fails: a dead bias gives no figures.
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k
.save v(RFIN) v(RFOUT) v(src) v(xdut.xls.m)
.control
op
let imain = v(xdut.xls.m) / (2*pi*2.44e9*0.6e-9/10)
let imain_ma = imain*1e3
print imain_ma
if imain > 0.9e-3
  ac lin 35 2.400e9 2.4835e9
  set wr_singlescale
  set wr_vecnames
  wrdata ac.dat v(RFIN) v(RFOUT) v(src)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end
.endc
.end
