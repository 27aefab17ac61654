hualna noise: noise figure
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

* check the main branch current
op
let imain = (v(xdut.xls.m) - v(xdut.sa)) / (2*pi*2.44e9*0.24e-9/10)
let imain_ma = imain*1e3
print imain_ma

* run .noise with per-device contributions
* The default sparse solver is kept: KLU breaks .noise.
if imain > 0.9e-3
  noise v(RFOUT) Vs lin 1 2.44e9 2.44e9 1
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise.dat onoise_spectrum inoise_spectrum onoise_rs
else
  echo "bias dead: main branch current below half of its nominal 1.8 mA; no figures"
end

* record the CPU seconds
shell sh $ROOT/benches/cpu.sh
.endc
.end
