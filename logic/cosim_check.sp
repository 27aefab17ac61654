* wake_seq RTL through d_cosim

* Run from the repository root after `make -f logic/Makefile`, since sim_args is a relative path.

.param vdd=1.8
.param tclk=31.25n

* Clock and inputs
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
ven  en  0 pwl(0 0 200n 0 200.1n {vdd} 2000n {vdd} 2000.1n 0 2500n 0 2500.1n {vdd})
vpok pok 0 pwl(0 0 100n 0 100.1n {vdd} 4000n {vdd} 4000.1n 0 4200n 0 4200.1n {vdd})

* Input bridges. A band between in_low and in_high would turn every edge into
* 0 -> X -> 1, which Verilog clocks twice, so the threshold is one value.
.model abr18 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
abr_in [clk en pok] [clk_d en_d pok_d] abr18

* RTL with 0.6 ns of output delay, near the kit cells' clk to READY path at tt
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["build/logic/wake_seq.vvp"]
+ delay=0.6n
adut [clk_d en_d pok_d] [ready_d] wake_seq_rtl

* Output bridge and load
.model dbr18 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
abr_out [ready_d] [ready] dbr18
rload ready 0 1meg

.control
set num_threads=1
tran 50p 6u
meas tran t_en    when v(en)=0.9    rise=1
meas tran t_rdy   when v(ready)=0.9 rise=1
meas tran t_enoff when v(en)=0.9    fall=1
meas tran t_rdyoff when v(ready)=0.9 fall=1
meas tran t_pok   when v(pok)=0.9   rise=2
meas tran t_rdy3  when v(ready)=0.9 rise=3
let ready_ns     = (t_rdy - t_en)*1e9
let ready_off_ns = (t_rdyoff - t_enoff)*1e9
let ready_pok_ns = (t_rdy3 - t_pok)*1e9
print ready_ns
print ready_off_ns
print ready_pok_ns
.endc
.end
