* wake_seq kit cells at transistor level

* Run from the repository root after `make -f logic/Makefile`. Currents are
* averaged over a transient once the flops are cleared, because at an operating
* point the flops' latches can sit at their metastable midpoint and draw crowbar
* current.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/wake_seq_cells.spice

.param vdd=1.8
.param tclk=31.25n
.temp 27

* Supplies, one a copy
vdd  vpwr  0 {vdd}
vdd2 vpwr2 0 {vdd}

* Inputs behind 100 ohm
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 100
ven  en_s  0 pwl(0 0 2200n 0 2200.1n {vdd} 4000n {vdd} 4000.1n 0)
ren  en_s  en 100
vpok pok_s 0 pwl(0 0 1100n 0 1100.1n {vdd})
rpok pok_s pok 100

* Sequencer and its READY load
x1 clk en pok ready vpwr 0 wake_seq_cells
cready ready 0 10f

* Second copy for leakage alone, clock stopped
x2 0 0 0 ready2 vpwr2 0 wake_seq_cells
cready2 ready2 0 10f

.control
set num_threads=1
* Keep tstep at 0.5 ns. A 20 ps tstep aborted at the POK breakpoint (timestep
* too small), and 0.1 ns steps move the results by under 1%.
tran 0.5n 4.2u
let idd  = -i(vdd)
let idd2 = -i(vdd2)
meas tran i_off      avg idd  from=100n  to=1100n
meas tran i_off_pok  avg idd  from=1100n to=2100n
meas tran i_leak     avg idd2 from=100n  to=1100n
meas tran gclk_pk    max v(x1.gclk) from=100n to=2150n
meas tran i_count    avg idd  from=2300n to=3300n
meas tran i_ready    avg idd  from=3550n to=3925n
meas tran gclk_rpk   max v(x1.gclk) from=3550n to=3950n
meas tran t_en    when v(en)=0.9    rise=1
meas tran t_rdy   when v(ready)=0.9 rise=1
meas tran t_enoff when v(en)=0.9    fall=1
meas tran t_rdyoff when v(ready)=0.9 fall=1
let idd_off_na     = i_off*1e9
let idd_off_pok_na = i_off_pok*1e9
let idd_leak_na    = i_leak*1e9
let gclk_off_mv    = gclk_pk*1e3
let idd_count_ua   = i_count*1e6
let idd_ready_na   = i_ready*1e9
let gclk_ready_mv  = gclk_rpk*1e3
let ready_ns       = (t_rdy - t_en)*1e9
let ready_off_ns   = (t_rdyoff - t_enoff)*1e9
print idd_off_na
print idd_off_pok_na
print idd_leak_na
print gclk_off_mv
print idd_count_ua
print idd_ready_na
print gclk_ready_mv
print ready_ns
print ready_off_ns
.endc
.end
