* cosim_check.sp -- wake_seq RTL in ngspice through d_cosim (Icarus Verilog)
*
* Run from the repository root, after `make -f logic/Makefile`:
*     ngspice -b logic/cosim_check.sp
* (sim_args below is a path relative to the working directory.)
*
* Prints
*   ready_ns      READY rise (0.9 V) after EN rise (0.9 V); expected
*                 41..42 clock periods of 31.25 ns (READY on the 42nd rising
*                 clk edge after run, see logic/wake_seq.sv) + output delay
*   ready_off_ns  READY fall after EN fall (combinational clear)
*   ready_pok_ns  READY rise after a POK drop-out and recovery (restart)
*
* d_cosim and Icarus ports: ivlng.vpi scans the ports of the single top
* module of the .vvp (compiled with -s wake_seq) in declaration order and
* splits them by direction: all inputs, in declaration order, form the
* first d_cosim vector [clk en pok]; all outputs form the second [ready];
* inouts would form a third. A vector port takes one node per bit, MSB
* first. The Verilog time unit for the hand-over is the simulation
* precision (1 ps here, from `timescale 1ns/1ps).

.param vdd=1.8
.param tclk=31.25n

* 32 MHz clock with 100 ps edges; EN and POK are analog sources that would
* come from pins and the POK detector in the macro.
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
* EN: high 200 ns..2.0 us, then again from 2.5 us
ven  en  0 pwl(0 0 200n 0 200.1n {vdd} 2000n {vdd} 2000.1n 0 2500n 0 2500.1n {vdd})
* POK: high from 100 ns, drops out 4.0..4.2 us
vpok pok 0 pwl(0 0 100n 0 100.1n {vdd} 4000n {vdd} 4000.1n 0 4200n 0 4200.1n {vdd})

* Analog to digital: one threshold at VDD/2 (in_low = in_high). A band
* between in_low and in_high would give an X on every edge, and 0->X->1
* is two posedge events in Verilog (double clocking). 10 ps delay: the
* bridge is an ideal threshold, the logic delay is the d_cosim delay.
.model abr18 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
abr_in [clk en pok] [clk_d en_d pok_d] abr18

* The RTL. delay = 0.6 ns output delay, close to the synthesised cells'
* clk -> gclk -> flop -> AND3 -> ready path at tt (see cells_check.sp).
.model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["build/logic/wake_seq.vvp"]
+ delay=0.6n
adut [clk_d en_d pok_d] [ready_d] wake_seq_rtl

* Digital to analog: 0/1.8 V with 100 ps edges like a kit cell output.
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
