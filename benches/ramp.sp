hualna ramp: EN tied to VDD on a 100 us supply ramp; READY against the settled gain
* The supply ramps from 0 to {vdd} in 100 us with EN tied to VDD (through 1 kohm) and CLK
* running at 32 MHz with its amplitude following VDD (100 ps edges, 100 ohm); the sequencer
* is the kit's transistor-level cells, so it powers up as the cells do.
* A 2.44 GHz tone through a 100 us ramp would take tens of millions of steps, so the gain is
* taken quasi-statically instead: after the transient, an operating point and an AC run at
* 2.44 GHz at each supply from 1.00 V to {vdd} in 10 mV steps give gain(VDD); the gain has
* settled at the lowest supply above which it stays within 1 dB of its value at {vdd}, and on
* the linear ramp that supply is reached at ramp_settle_ns. The ramp is over 300 times slower
* than the bias start-up (<= 300 ns), so the quasi-static gain is the gain at that moment.
* The post script prints ramp_ready_ns (READY's first rise, from the ramp's start),
* ramp_settle_ns and ramp_ready_lag_ns = ramp_ready_ns - ramp_settle_ns (never negative, the
* project's own row ready_after_ramp).
.include benches/fixture.spice
.include build/logic/wake_seq_tr.spice
* supply: Vdd (DC 0 in the transient) in series with the ramp; the AC sweep sets Vdd's DC
* value while the ramp source sits at its t = 0 value, 0 V
.param tramp = 100u
Vramp vr 0 pwl(0 0 {tramp} {vdd})
Vdd VDD vr 0
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ren VDD EN 1k
Vck01 ck01 0 pulse(0 1 7n 100p 100p {15.625n-100p} 31.25n)
Bclk clks 0 V = v(VDD) * v(ck01)
Rclk clks CLK 100
* READY is read once VDD >= 0.9 V: below it no logic on this supply resolves a level (the kit's
* cells are characterised from 1.28 V up), and READY's node is set by capacitance alone (it sits
* near 0.6 VDD from 0.4 to 0.58 V at ss_cold with no device conducting more than the ramp's
* displacement current); above it READY must stay low until the gain has settled.
Brdy rdy 0 V = v(VDD) > 0.9 ? v(READY) - 0.5*v(VDD) - 0.05 : -0.05
.save v(VDD) v(READY) v(rdy) v(RFIN) v(RFOUT)
.control
set wr_singlescale
tran 1n 110u 0 2n
meas tran ramp_ready when v(rdy)=0 rise=1
echo "ramp_ready_s $&ramp_ready" > ramp_ready.txt
* quasi-static gain against the supply, 1.00 V up to the top of the ramp in 10 mV steps, and at
* the top itself; each step writes ramp_gain_<supply>.dat (frequency, supply, gain in dB)
let vtop = v(VDD)[length(v(VDD))-1]
set vtopv = "$&vtop"
set wr_vecnames
foreach vk 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30 1.31 1.32 1.33 1.34 1.35 1.36 1.37 1.38 1.39 1.40 1.41 1.42 1.43 1.44 1.45 1.46 1.47 1.48 1.49 1.50 1.51 1.52 1.53 1.54 1.55 1.56 1.57 1.58 1.59 1.60 1.61 1.62 1.63 1.64 1.65 1.66 1.67 1.68 1.69 1.70 1.71 1.72 1.73 1.74 1.75 1.76 1.77 1.78 1.79 1.80 1.81 1.82 1.83 1.84 1.85 1.86 1.87 1.88 1.89 1.90 1.91 1.92 1.93 1.94 1.95 1.96 1.97 1.98
  if $vk < $vtopv - 0.005
    alter Vdd dc = $vk
    op
    ac lin 1 2.44e9 2.44e9
    let gdb = db(v(RFOUT)/v(RFIN))
    let vsup = gdb*0 + $vk
    wrdata ramp_gain_{$vk}.dat vsup gdb
  end
end
set vk = $vtopv
alter Vdd dc = $vk
op
ac lin 1 2.44e9 2.44e9
let gdb = db(v(RFOUT)/v(RFIN))
let vsup = gdb*0 + $vk
wrdata ramp_gain_{$vk}.dat vsup gdb
.endc
.end
