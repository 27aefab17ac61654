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

* start the bias in its settled on state
* Newton from ngspice's zero start failed at 1.62 V (tt, ff_cold) and elsewhere took up to 87
* of its 100 iterations. The values come from a settled power-up transient at tt, tied to VDD
* where the node follows it, and the mirrors' cascode midpoints need them as well as the core.
.nodeset v(xdut.xbias.vgn)=0.62 v(xdut.xbias.vgp)={vdd-1.18} v(xdut.xbias.vcp)={vdd-1.28}
.nodeset v(xdut.xbias.su)=0.02 v(xdut.xbias.pk)={vdd-0.22}
.nodeset v(xdut.xbias.p1)={vdd-0.4} v(xdut.xbias.p2)={vdd-0.4} v(xdut.xbias.pm)={vdd-0.4}
.nodeset v(xdut.xbias.pr)={vdd-0.4} v(xdut.xbias.po)={vdd-0.4}

* set POK high and the inverters to match
.nodeset v(xdut.xbias.sd)={vdd-1.15} v(xdut.xbias.x)={vdd-0.23} v(xdut.xbias.y)={vdd-0.05}
.nodeset v(xdut.xbias.yh)=0 v(xdut.xbias.xb)=0 v(xdut.xbias.yb)=0 v(xdut.xbias.pokb)=0
.nodeset v(xdut.xbias.enb)=0 v(xdut.xseq.clkb)={vdd} v(xdut.xseq.enb)=0 v(xdut.xseq.pokb)=0

* measure the numerical floor on a linear copy
Vl1 lsrc 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Vl2 lsrc2 lsrc dc 0 sin(0 {ptone} 2.45e9 0 0 0)
Rl1 lsrc2 lin 50
XLl lin lmid ind_q10 L=11.5n
Cl1 lmid 0 0.35p
Rl2 lmid 0 50

.save v(RFOUT) v(RFIN) v(lmid) v(xdut.g) v(xdut.s) v(xdut.xls.m) v(xdut.sa) v(VSSM)
.control
option reltol=1e-6 abstol=1e-13 vntol=1e-8 klu
set wr_singlescale
set wr_vecnames

* solve the operating point one way at a time, Newton from the nodesets first
* ngspice's last resort, a transient op, is never used, because it can leave POK's latch and the
* inverters undefined. A failed try prints an ngspice error, which voids a sign-off run even when
* stepping then converges.
optran 1 0 0 0 10u 0
op
if length(v(xdut.xls.m)) > 0
  echo "operating point: Newton converged directly from the nodesets"
else
  optran 0 1 1 0 10u 0
  op
  if length(v(xdut.xls.m)) > 0
    echo "operating point: Newton failed, gmin or source stepping converged"
  else
    echo "operating point: Newton and stepping failed, only the transient op is left; no figures"
    quit
  end
end

* restore ngspice's default ladder for the transients and the fit
optran 1 1 1 100n 10u 0

* check the main branch current
let imain = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10)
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
