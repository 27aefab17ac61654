hualna ramp: READY on a supply ramp
.include benches/fixture.spice
.include build/logic/wake_seq_tr.spice
* ramp the supply with EN tied to VDD
* The gain points set vsup, Vdd's DC value, with Vramp at its t = 0 value.
.param tramp = 100u
.param vsup = 0
Vramp vr 0 pwl(0 0 {tramp} {vdd})
Vdd VDD vr {vsup}
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ren VDD EN 1k

* clock at 32 MHz from VDD = 1.2 V on
* Earlier edges cannot move READY, because the counter waits for POK (1.43 V at the lowest).
.param tclk = {1.2/vdd*tramp}
Vck01 ck01 0 pulse(0 1 {tclk} 1n 1n {15.625n-1n} 31.25n)
Bclk clks 0 V = v(VDD) * v(ck01)
Rclk clks CLK 100
Vtop vtopn 0 {vdd}
* read READY from VDD = 0.9 V on, where a gate resolves it
Brdy rdy 0 V = v(VDD) > 0.9 ? v(READY) - 0.5*v(VDD) - 0.05 : -0.05
* start each gain point's bias in its settled state at that supply
* The values come from settled operating points at tt, 1.0 to 1.8 V. Below 1.4 V the pfet mirrors
* run out of headroom, so their drops shrink toward VDD, and X and then POK switch off. Every value
* is zero while vsup is 0, as at the ramp's first point. The threshold-referenced branch has no
* values here, so gmin stepping finishes its points.
.param von = {vsup > 0.5 ? 1 : 0}
.param xon = {vsup > 1.3 ? 1 : 0}
.param pokon = {vsup > 1.55 ? 1 : 0}
.param dmirror = {min(0.4, 0.11 + 0.65*(vsup - 1))}
.nodeset v(xdut.xbias.vgn)={0.6*von} v(xdut.xbias.vgp)={max(vsup - 1.18, 0.03 + 0.25*(vsup - 1))*von}
.nodeset v(xdut.xbias.vcp)={max(vsup - 1.28, 0.1)*von} v(xdut.xbias.su)={0.005*von}
.nodeset v(xdut.xbias.pk)={(vsup - min(0.22, 0.13 + 0.6*(vsup - 1)))*von}
.nodeset v(xdut.xbias.p1)={(vsup - dmirror)*von} v(xdut.xbias.p2)={(vsup - dmirror)*von}
.nodeset v(xdut.xbias.pm)={(vsup - dmirror)*von} v(xdut.xbias.pr)={(vsup - dmirror)*von}
.nodeset v(xdut.xbias.po)={(vsup - dmirror)*von} v(xdut.xbias.enb)=0
.nodeset v(xdut.xbias.sd)={max(vsup - 1.15, 0.03 + 0.57*(vsup - 1))*von}
.nodeset v(xdut.xbias.x)={(vsup - 0.23)*xon} v(xdut.xbias.xb)={vsup*(1 - xon)*von}
.nodeset v(xdut.xbias.y)={(vsup - 0.05)*pokon} v(xdut.xbias.yb)={vsup*(1 - pokon)*von}
.nodeset v(xdut.xbias.pokb)={vsup*(1 - pokon)*von}
.save v(VDD) v(READY) v(rdy) v(RFIN) v(RFOUT) v(vtopn)
.control
option klu
set wr_singlescale

* ramp until READY rises
stop when v(rdy) > 0.05
tran 1n 110u 0 5n
delete all
meas tran ramp_ready when v(rdy)=0 rise=1
echo "ramp_ready_s $&ramp_ready" > ramp_ready.txt
let vtop = v(vtopn)[0]
set vtopv = "$&vtop"

* solve each gain point by Newton from the nodesets, then gmin and source stepping
* The reset re-evaluates the nodesets at the new vsup and drops the options, so both are set again.
* The transient op is never used, because it can leave POK's latch and the sequencer undefined.
* ngspice notes a step it needed below the point's own line. A point that no step solves removes
* ramp_ready.txt, so that no settle figure is formed.

* measure the gain at the top of the ramp
* A quasi-static gain holds because the ramp is 300 times slower than the start-up.
set wr_vecnames
alterparam vsup = $vtopv
reset
option klu
optran 1 1 1 0 10u 0
destroy all
echo "operating point at $vtopv V"
op
if length(v(RFOUT)) = 0
  echo "operating point at $vtopv V: Newton and stepping failed, no gain at this supply; no figures"
  shell rm -f ramp_ready.txt
  quit
end
ac lin 1 2.44e9 2.44e9
let gdb = db(v(RFOUT)/v(RFIN))
let vsup = gdb*0 + $vtopv
wrdata ramp_gain_top.dat vsup gdb
set gtopv = "$&gdb"

* sweep in 50 mV steps, keeping the last supply 1 dB off
set vout = 0
foreach vk 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95
  if $vk < $vtopv - 0.005
    alterparam vsup = $vk
    reset
    option klu
    optran 1 1 1 0 10u 0
    destroy all
    echo "operating point at $vk V"
    op
    if length(v(RFOUT)) = 0
      echo "operating point at $vk V: Newton and stepping failed, no gain at this supply; no figures"
      shell rm -f ramp_ready.txt
      quit
    end
    ac lin 1 2.44e9 2.44e9
    let gdb = db(v(RFOUT)/v(RFIN))
    let vsup = gdb*0 + $vk
    wrdata ramp_gain_c{$vk}.dat vsup gdb
    let gerr = abs(gdb - $gtopv)
    if gerr > 1
      set vout = $vk
    end
  end
end

* refine in 10 mV steps
if $vout > 0
  foreach dv 0.01 0.02 0.03 0.04
    let vf = $vout + $dv
    set vfv = "$&vf"
    if $vfv < $vtopv - 0.005
      alterparam vsup = $vfv
      reset
      option klu
      optran 1 1 1 0 10u 0
      destroy all
      echo "operating point at $vfv V"
      op
      if length(v(RFOUT)) = 0
        echo "operating point at $vfv V: Newton and stepping failed, no gain at this supply; no figures"
        shell rm -f ramp_ready.txt
        quit
      end
      ac lin 1 2.44e9 2.44e9
      let gdb = db(v(RFOUT)/v(RFIN))
      let vsup = gdb*0 + $vfv
      wrdata ramp_gain_f{$dv}.dat vsup gdb
    end
  end
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
