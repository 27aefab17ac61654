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
* Earlier edges cannot move READY, because the counter waits for POK, which rises at 1.42 V at
* the lowest (ss_hot, ramp_pok_vdd of `signoff sim signoff/hualna.toml ramp --corner ss_hot`,
* 2026-12-23).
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
.save v(VDD) v(READY) v(rdy) v(RFIN) v(RFOUT) v(vtopn) v(xdut.pok)
* hand the step limit over 1 us before the first clock edge
.csparam tswitch = {tclk - 1u}
.control
option klu
set wr_singlescale

* ramp to the hand-over with the step set by truncation error alone
* With nostepsizelimit and no tmax, tran limits the step to tstop/50. Nothing switches before the
* clock but the bias start-up, whose steps the truncation error keeps short.
set nostepsizelimit
let tswitchv = tswitch
stop when time = $&tswitchv
tran 5n 110u

* ramp on in steps of at most 5 ns until READY rises
* resume re-reads the step limit, which is now tstep, so the clock edges and the sequencer see the
* same steps as a single run with tmax = 5 ns.
delete all
stop when v(rdy) > 0.05
unset nostepsizelimit
resume
delete all
meas tran ramp_ready when v(rdy)=0 rise=1

* time POK from VDD = 0.9 V on, where the sequencer's gates resolve it
* READY follows 41 to 42 clock periods later (about 1.28 to 1.31 us). Any other wait means the
* flops miscounted: at 5 ns steps a clock edge is crossed in steps of 0.1 to 0.5 ns, longer than
* the flops' switching, and a run can gain or lose a few counts.
let pokx = (v(VDD) gt 0.9)*(v(xdut.pok) - 0.5*v(VDD) + 0.05) - 0.05
meas tran ramp_pok when pokx=0 rise=1
echo "ramp_ready_s $&ramp_ready" > ramp_ready.txt
echo "ramp_pok_s $&ramp_pok" >> ramp_ready.txt
let vtop = v(vtopn)[0]
set vtopv = "$&vtop"

* solve each gain point from its nodesets by Newton, then gmin and source stepping
* The reset re-evaluates the nodesets at the new vsup and drops the options, so both are set again.
* The transient op is never used, because it can leave POK's latch and the sequencer undefined.
* The .ac solves its own operating point, and ngspice notes a step it needed below the point's
* line. A point that no step solves removes ramp_ready.txt, so that no settle figure is formed.

* measure the gain at the top of the ramp
* A quasi-static gain holds because the ramp is 300 times slower than the start-up.
set wr_vecnames
alterparam vsup = $vtopv
reset
option klu
optran 1 1 1 0 10u 0
destroy all
echo "operating point at $vtopv V"
ac lin 1 2.44e9 2.44e9
* A failed .ac leaves no plot, and a test on a missing vector is false, so success is tested.
set solved = 0
if length(v(RFOUT)) > 0
  set solved = 1
end
if $solved = 0
  echo "operating point at $vtopv V: Newton and stepping failed, no gain at this supply; no figures"
  shell rm -f ramp_ready.txt
  quit
end
let gdb = db(v(RFOUT)/v(RFIN))
let vsup = gdb*0 + $vtopv
wrdata ramp_gain_top.dat vsup gdb
set gtopv = "$&gdb"

* step down by 50 mV to the first supply 1 dB off
* Only the points above the last supply 1 dB off decide the settle supply, so the scan stops there.
set vout = 0
foreach vk 1.95 1.90 1.85 1.80 1.75 1.70 1.65 1.60 1.55 1.50 1.45 1.40 1.35 1.30 1.25 1.20 1.15 1.10 1.05 1.00
  if $vk < $vtopv - 0.005
    alterparam vsup = $vk
    reset
    option klu
    optran 1 1 1 0 10u 0
    destroy all
    echo "operating point at $vk V"
    ac lin 1 2.44e9 2.44e9
    set solved = 0
    if length(v(RFOUT)) > 0
      set solved = 1
    end
    if $solved = 0
      echo "operating point at $vk V: Newton and stepping failed, no gain at this supply; no figures"
      shell rm -f ramp_ready.txt
      quit
    end
    let gdb = db(v(RFOUT)/v(RFIN))
    let vsup = gdb*0 + $vk
    wrdata ramp_gain_c{$vk}.dat vsup gdb
    let gerr = abs(gdb - $gtopv)
    if gerr > 1
      set vout = $vk
      break
    end
  end
end

* step down by 10 mV above it to the first supply 1 dB off
if $vout > 0
  foreach dv 0.04 0.03 0.02 0.01
    let vf = $vout + $dv
    set vfv = "$&vf"
    if $vfv < $vtopv - 0.005
      alterparam vsup = $vfv
      reset
      option klu
      optran 1 1 1 0 10u 0
      destroy all
      echo "operating point at $vfv V"
      ac lin 1 2.44e9 2.44e9
      set solved = 0
      if length(v(RFOUT)) > 0
        set solved = 1
      end
      if $solved = 0
        echo "operating point at $vfv V: Newton and stepping failed, no gain at this supply; no figures"
        shell rm -f ramp_ready.txt
        quit
      end
      let gdb = db(v(RFOUT)/v(RFIN))
      let vsup = gdb*0 + $vfv
      wrdata ramp_gain_f{$dv}.dat vsup gdb
      let gerr = abs(gdb - $gtopv)
      if gerr > 1
        break
      end
    end
  end
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
