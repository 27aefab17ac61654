hualna agree: whole-circuit two-tone IIP3 at the recorded trim code, Maux on and off
.include benches/fixture.spice
Vdd VDD 0 {vdd}
* CLK is held low, so the sequencer is idle: its kit cells would only add 390 transistors
.include benches/seq_idle.spice

* two tones of -30 dBm available power each, 2.440 and 2.450 GHz
.param ptone = 0.02
Vtone1 src 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Vtone2 src2 src dc 0 sin(0 {ptone} 2.45e9 0 0 0)
Rs src2 RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k

* Maux off in the second run: VB_AUX pulled to ground, Maux stays in place with its capacitance
Raoff xdut.vb_aux 0 1e12

* linear reference on the same time steps: its IM3 is the run's numerical floor
Vl1 lsrc 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Vl2 lsrc2 lsrc dc 0 sin(0 {ptone} 2.45e9 0 0 0)
Rl1 lsrc2 lin 50
XLl lin lmid ind_q10 L=11.5n
Cl1 lmid 0 0.35p
Rl2 lmid 0 50

.save v(RFOUT) v(RFIN) v(lmid) v(xdut.g) v(xdut.s) v(xdut.xls.m) v(VSSM)
.control
option reltol=1e-6 abstol=1e-13 vntol=1e-8 klu
set wr_singlescale
set wr_vecnames

* main branch current; a dead bias writes no data
op
let imain = (v(xdut.xls.m) - v(VSSM)) / (2*pi*2.44e9*0.6e-9/10)
let imain_ma = imain*1e3
print imain_ma

* settle 45 ns, then the last 100 ns (one period of the spacing) is the post script's window
if imain > 0.9e-3
  * aux on
  tran 4p 145n 0 4p
  wrdata agree_on.dat v(RFOUT) v(RFIN) v(lmid) v(xdut.g) v(xdut.s)
  * aux off
  alter Raoff = 1
  tran 4p 145n 0 4p
  wrdata agree_off.dat v(RFOUT) v(RFIN) v(lmid) v(xdut.g) v(xdut.s)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* CPU seconds for the run record
shell sh $ROOT/benches/cpu.sh
.endc
.end
