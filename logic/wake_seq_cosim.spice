* wake_seq_ckt through d_cosim: the wake sequencer's RTL (logic/wake_seq.sv, compiled by
* `make logic` to build/logic/wake_seq.vvp) inside the whole-circuit wake bench.
* The deck that includes this file defines the model, with the object's absolute path:
*   .model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq.vvp"]
*   + delay=0.6n
* d_cosim with Icarus takes the top module's ports in declaration order, grouped by direction:
* inputs [clk en pok], then outputs [ready].
* Bridges: one threshold at VDD/2 (a band between in_low and in_high makes an X on every edge,
* and 0 -> X -> 1 is two rising edges in Verilog); 10 ps input delay (the logic's delay is
* d_cosim's 0.6 ns, near the kit cells' clk -> READY path at tt); outputs 0 / VDD with
* 100 ps edges like a kit cell, into the gate load of the next stage.
* d_cosim draws no supply current: the supply bench carries the sequencer as transistor-level
* cells instead, so the off current includes the logic.
.subckt wake_seq_ckt CLK EN POK READY VDD VSS
.model wseq_abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model wseq_dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Abr_in [CLK EN POK] [clk_d en_d pok_d] wseq_abr
Aseq [clk_d en_d pok_d] [ready_d] wake_seq_rtl
Abr_out [ready_d] [READY] wseq_dbr
.ends wake_seq_ckt
