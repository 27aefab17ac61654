hualna wake: EN rising under a -30 dBm tone, whole circuit with its wake sequencer (d_cosim)
* A 2.44 GHz tone of -30 dBm available power (EMF 20 mV peak) from a 50-ohm source into RFIN
* from t = 0; the supply is up; EN rises at 100 ns (100 ps edge, 1 kohm source); CLK runs at
* 32 MHz (100 ps edges, 100 ohm source) into the sequencer's RTL through d_cosim. The post
* script takes the output's amplitude in 10-cycle windows from EN's rise: settle_ns is the end
* of the last window outside 1 dB of the final amplitude; gain_db is RFOUT against the RFIN pin
* over the last 100 ns (after READY); ready_lag_ns is READY's rise less settle_ns.
* The run lasts 2.3 us (READY comes about 1.5 us after EN: POK's 0.2 us, then 42 clocks).
* A dead bias (main branch current below half its nominal at the end) gives no figures: the
* deck then writes no data.
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq.vvp"]
+ delay=0.6n
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include logic/wake_seq_cosim.spice
.param ptone = 0.02
Vtone src 0 dc 0 sin(0 {ptone} 2.44e9 0 0 0)
Rs src RFIN 50
Ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
Ren ens EN 1k
Vclk clks 0 pulse(0 {vdd} 7n 100p 100p {15.625n-100p} 31.25n)
Rclk clks CLK 100
.save v(RFOUT) v(RFIN) v(EN) v(READY) v(xdut.xls.m) v(VSSM)
.control
option reltol=1e-4
tran 10p 2.3u 0 10p
let imain = (v(xdut.xls.m) - v(VSSM)) / (2*pi*2.44e9*0.6e-9/10)
meas tran imain_end avg imain from=2.2u to=2.3u
let imain_ma = imain_end*1e3
print imain_ma
if imain_end > 0.9e-3
  set wr_singlescale
  set wr_vecnames
  wrdata wake.dat v(RFOUT) v(RFIN) v(EN) v(READY)
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* CPU seconds for the run record
shell sh $ROOT/benches/cpu.sh
.endc
.end
