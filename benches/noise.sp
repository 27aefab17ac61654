hualna noise: noise figure at 2.44 GHz from .noise
* RFIN driven by a 50-ohm source (Rs, at the bench temperature); the post script refers the
* source's noise to 290 K: F = (S_total - S_Rs + S_Rs 290/T) / (S_Rs 290/T), with S_Rs the
* source resistor's own contribution to the output density (ngspice's per-device vectors).
* The default sparse solver: KLU breaks .noise. A dead bias (main branch current below half its
* nominal 1.8 mA) writes no data.
.include benches/fixture.spice
Vdd VDD 0 {vdd}
.include build/logic/wake_seq_tr.spice
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ven ens 0 {vdd}
Ren ens EN 1k
Vclk clks 0 0
Rclk clks CLK 1k
.control
op
let imain = v(xdut.xls.m) / (2*pi*2.44e9*0.6e-9/10)
let imain_ma = imain*1e3
print imain_ma
if imain > 0.9e-3
  noise v(RFOUT) Vs lin 1 2.44e9 2.44e9 1
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise.dat onoise_spectrum inoise_spectrum onoise_rs
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end
.endc
.end
