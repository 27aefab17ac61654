hualna p1db: one-tone gain against input power
.include benches/fixture.spice
Vdd VDD 0 {vdd}
* stand in for the sequencer, idle with CLK low
.include benches/seq_idle.spice

* drive one tone of pin dBm available power, set by --at pin=...
.param pin_dbm = {pin}
.param ptone = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vtone1 src 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Rs src RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k

* start the bias in its settled on state at the corner
* Newton from ngspice's zero start failed at 1.62 V, and from values tied to VDD it failed at ss_cold
* once the threshold-referenced branch was added, whose nodes move by up to 0.6 V over the corners.
* The values come from each corner's settled operating point; mismatch samples use typical's.
.nodeset v(xdut.xbias.vgn)={corner_id < 0.5 ? 0.6153 : corner_id < 1.5 ? 0.6479 : corner_id < 2.5 ? 0.5964 : corner_id < 3.5 ? 0.6317 : 0.5837}
.nodeset v(xdut.xbias.vgp)={corner_id < 0.5 ? 0.6158 : corner_id < 1.5 ? 0.3785 : corner_id < 2.5 ? 0.4896 : corner_id < 3.5 ? 0.7504 : 0.8586}
.nodeset v(xdut.xbias.vcp)={corner_id < 0.5 ? 0.5158 : corner_id < 1.5 ? 0.2974 : corner_id < 2.5 ? 0.3353 : corner_id < 3.5 ? 0.71 : 0.7394}
.nodeset v(xdut.xbias.su)={corner_id < 0.5 ? 0.0153 : corner_id < 1.5 ? 0.009 : corner_id < 2.5 ? 0.0098 : corner_id < 3.5 ? 0.024 : 0.0216}
.nodeset v(xdut.xbias.pk)={corner_id < 0.5 ? 1.584 : corner_id < 1.5 ? 1.4288 : corner_id < 2.5 ? 1.3811 : corner_id < 3.5 ? 1.7788 : 1.7287}
.nodeset v(xdut.xbias.p1)={corner_id < 0.5 ? 1.3991 : corner_id < 1.5 ? 1.3025 : corner_id < 2.5 ? 1.1747 : corner_id < 3.5 ? 1.6005 : 1.4657}
.nodeset v(xdut.xbias.p2)={corner_id < 0.5 ? 1.3992 : corner_id < 1.5 ? 1.293 : corner_id < 2.5 ? 1.1706 : corner_id < 3.5 ? 1.6099 : 1.4882}
.nodeset v(xdut.xbias.pm)={corner_id < 0.5 ? 1.411 : corner_id < 1.5 ? 1.3119 : corner_id < 2.5 ? 1.1852 : corner_id < 3.5 ? 1.6163 : 1.4828}
.nodeset v(xdut.xbias.pr)={corner_id < 0.5 ? 1.4141 : corner_id < 1.5 ? 1.3139 : corner_id < 2.5 ? 1.1897 : corner_id < 3.5 ? 1.6171 : 1.4869}
.nodeset v(xdut.xbias.po)={corner_id < 0.5 ? 1.4063 : corner_id < 1.5 ? 1.3068 : corner_id < 2.5 ? 1.181 : corner_id < 3.5 ? 1.6106 : 1.4797}
.nodeset v(xdut.xbias.sd)={corner_id < 0.5 ? 0.6516 : corner_id < 1.5 ? 0.4286 : corner_id < 2.5 ? 0.5691 : corner_id < 3.5 ? 0.7529 : 0.8872}
.nodeset v(xdut.xbias.x)={corner_id < 0.5 ? 1.568 : corner_id < 1.5 ? 1.4128 : corner_id < 2.5 ? 1.3657 : corner_id < 3.5 ? 1.7595 : 1.7108}
.nodeset v(xdut.xbias.y)={corner_id < 0.5 ? 1.7515 : corner_id < 1.5 ? 1.5637 : corner_id < 2.5 ? 1.5558 : corner_id < 3.5 ? 1.9409 : 1.9304}
.nodeset v(xdut.xbias.ts)={corner_id < 0.5 ? 1.7835 : corner_id < 1.5 ? 1.5968 : corner_id < 2.5 ? 1.6008 : corner_id < 3.5 ? 1.9652 : 1.9664}
.nodeset v(xdut.xbias.sg)={corner_id < 0.5 ? 1.4503 : corner_id < 1.5 ? 1.1104 : corner_id < 2.5 ? 1.2718 : corner_id < 3.5 ? 1.6388 : 1.7769}
.nodeset v(xdut.xbias.sdr)={corner_id < 0.5 ? 1.0403 : corner_id < 1.5 ? 0.4356 : corner_id < 2.5 ? 0.8619 : corner_id < 3.5 ? 1.2495 : 1.6606}
.nodeset v(xdut.xbias.nb)={corner_id < 0.5 ? 0.5806 : corner_id < 1.5 ? 0.6436 : corner_id < 2.5 ? 0.5476 : corner_id < 3.5 ? 0.6051 : 0.4988}
.nodeset v(xdut.xbias.nbs)={corner_id < 0.5 ? 0.1289 : corner_id < 1.5 ? 0.1201 : corner_id < 2.5 ? 0.1259 : corner_id < 3.5 ? 0.1328 : 0.1379}
.nodeset v(xdut.xbias.nc)={corner_id < 0.5 ? 0.1357 : corner_id < 1.5 ? 0.1212 : corner_id < 2.5 ? 0.1317 : corner_id < 3.5 ? 0.1411 : 0.1509}
.nodeset v(xdut.xbias.pg)={corner_id < 0.5 ? 1.1568 : corner_id < 1.5 ? 0.7283 : corner_id < 2.5 ? 1.004 : corner_id < 3.5 ? 1.3328 : 1.6112}
.nodeset v(xdut.xbias.sp)={corner_id < 0.5 ? 1.6964 : corner_id < 1.5 ? 1.4654 : corner_id < 2.5 ? 1.5151 : corner_id < 3.5 ? 1.8811 : 1.9225}
.nodeset v(xdut.xbias.px)={corner_id < 0.5 ? 1.356 : corner_id < 1.5 ? 1.2875 : corner_id < 2.5 ? 1.115 : corner_id < 3.5 ? 1.571 : 1.3787}

* set POK high and the inverters to match
.nodeset v(xdut.xbias.yh)=0 v(xdut.xbias.xb)=0 v(xdut.xbias.yb)=0 v(xdut.xbias.pokb)=0
.nodeset v(xdut.xbias.enb)=0 v(xdut.xseq.clkb)={vdd} v(xdut.xseq.enb)=0 v(xdut.xseq.pokb)=0

.save v(RFOUT) v(RFIN) v(src) v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa) v(xdut.xcore.x) v(xdut.casg)
.save v(xdut.xls.m) v(VSSM)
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

* restore ngspice's default ladder for the transient
optran 1 1 1 100n 10u 0

* check the main branch current
let imain = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10)
let imain_ma = imain*1e3
print imain_ma

* settle 45 ns, then keep 100 periods of the tone
if imain > 0.9e-3
  tran 4p 86n 40n 4p
  set columns = "v(RFOUT) v(RFIN) v(src) v(xdut.g) v(xdut.s) v(xdut.ga) v(xdut.sa)"
  wrdata p1db.dat $columns v(xdut.xcore.x) v(xdut.casg)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
