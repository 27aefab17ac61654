hualna agree: two-tone IIP3
.include benches/fixture.spice
Vdd VDD 0 {vdd}
* stand in for the sequencer, idle with CLK low
.include benches/seq_idle.spice

* drive two -30 dBm tones
.param ptone = 0.02
Vtone1 src 0 dc 0 ac 1 sin(0 {ptone} 2.44e9 0 0 0)
Vtone2 src2 src dc 0 sin(0 {ptone} 2.45e9 0 0 0)
Rs src2 RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k

* turn Maux off in the second run, its capacitance kept
Raoff xdut.vb_aux 0 1e12

* measure the numerical floor on a linear copy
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

* check the main branch current
op
let imain = (v(xdut.xls.m) - v(VSSM)) / (2*pi*2.44e9*0.6e-9/10)
let imain_ma = imain*1e3
print imain_ma

* settle 45 ns, then run one 100 ns beat
if imain > 0.9e-3
  * aux on
  tran 4p 145n 0 4p
  wrdata agree_on.dat v(RFOUT) v(RFIN) v(lmid) v(xdut.g) v(xdut.s)
  * aux off
  alter Raoff = 1
  tran 4p 145n 0 4p
  wrdata agree_off.dat v(RFOUT) v(RFIN) v(lmid) v(xdut.g) v(xdut.s)
  alter Raoff = 1e12
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end
.endc

* fit the model at this corner
.include model/fit.spice

.control
* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
