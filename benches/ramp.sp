hualna ramp: READY on a supply ramp
.include benches/fixture.spice
.include build/logic/wake_seq_tr.spice
* ramp the supply with EN tied to VDD
* The gain sweeps set Vdd's DC value, with Vramp at its t = 0 value.
.param tramp = 100u
Vramp vr 0 pwl(0 0 {tramp} {vdd})
Vdd VDD vr 0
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

* measure the gain at the top of the ramp
* A quasi-static gain holds because the ramp is 300 times slower than the start-up.
set wr_vecnames
alter Vdd dc = $vtopv
op
ac lin 1 2.44e9 2.44e9
let gdb = db(v(RFOUT)/v(RFIN))
let vsup = gdb*0 + $vtopv
wrdata ramp_gain_top.dat vsup gdb
set gtopv = "$&gdb"

* sweep in 50 mV steps, keeping the last supply 1 dB off
set vout = 0
foreach vk 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95
  if $vk < $vtopv - 0.005
    alter Vdd dc = $vk
    op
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
      alter Vdd dc = $vfv
      op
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
