* cells_check.sp -- wake_seq synthesised to sky130_fd_sc_hd, at transistor
* level (kit cell subcircuits, kit models at tt, 27 C, 1.8 V).
*
* Run from the repository root, after `make -f logic/Makefile`:
*     ngspice -b logic/cells_check.sp
*
* Prints
*   idd_off_na      average VPWR current, en low, pok low, clk running at
*                   32 MHz (0.1..1.1 us, 32 whole clock periods)
*   idd_off_pok_na  the same with pok high (en still low), 1.1..2.1 us
*   idd_leak_na     second copy with clk stopped: leakage alone
*   gclk_off_mv     peak of the gated clock while off (must stay ~0)
*   idd_count_ua    average VPWR current while counting (2.3..3.3 us)
*   idd_ready_na    average VPWR current after READY, clk running
*                   (3.55..3.925 us, 12 whole periods)
*   gclk_ready_mv   peak of the gated clock after READY (must stay ~0)
*   ready_ns        READY rise (0.9 V) after EN rise (0.9 V), expected
*                   41..42 periods of 31.25 ns + cell delay (wake_seq.sv)
*   ready_off_ns    READY fall after EN fall
*
* At tt the off current is almost all the kit ICG's (dlclkp_1) internal
* clock inverters switching with clk, about 0.23 uA; leakage alone is
* about 0.4 nA (idd_leak_na).
*
* The off currents are averages over a transient after the flops were
* cleared, not an .op: at the operating point the flops' latches may sit
* at their metastable midpoint and draw crowbar current.
*
* The subcircuit (build/logic/wake_seq_cells.spice, from logic/synth.tcl):
*   .subckt wake_seq_cells clk en pok ready VPWR VGND

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/wake_seq_cells.spice

.param vdd=1.8
.param tclk=31.25n
.temp 27

* Supplies: one per copy so that each current is seen alone.
vdd  vpwr  0 {vdd}
vdd2 vpwr2 0 {vdd}

* Inputs: ideal sources behind 100 ohm (a pin or an upstream driver),
* 100 ps edges.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 100
* EN: low until 2.2 us, high to 4.0 us, low after (READY clear)
ven  en_s  0 pwl(0 0 2200n 0 2200.1n {vdd} 4000n {vdd} 4000.1n 0)
ren  en_s  en 100
* POK: low until 1.1 us, high after
vpok pok_s 0 pwl(0 0 1100n 0 1100.1n {vdd})
rpok pok_s pok 100

* The synthesised sequencer: clk en pok ready VPWR VGND
x1 clk en pok ready vpwr 0 wake_seq_cells
* READY load: a few cell inputs and some wire
cready ready 0 10f

* Second copy for leakage alone: clk stopped low, en and pok low.
x2 0 0 0 ready2 vpwr2 0 wake_seq_cells
cready2 ready2 0 10f

.control
set num_threads=1
* tstep 0.5 ns (also the largest step): the 100 ps source edges are
* breakpoints, and 0.1 ns steps move the results by under 1 %. A 20 ps
* tstep aborted at 1.1 us ("timestep too small", at the POK breakpoint).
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
