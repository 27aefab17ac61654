* wake_seq_ckt through d_cosim
* The including deck defines the model with the object's absolute path:
*   .model wake_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq.vvp"]
*   + delay=0.6n
* d_cosim groups the top module's ports by direction in declaration order, so the inputs are
* [CLK EN POK] and the output is [READY]. The input bridge has one threshold at VDD/2, because
* a band would make 0 -> X -> 1 on each edge, which Verilog clocks twice. d_cosim draws no
* supply current, so the supply bench carries the sequencer as transistor-level cells.
.subckt wake_seq_ckt CLK EN POK READY VDD VSS
.model wseq_abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model wseq_dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Abr_in [CLK EN POK] [clk_d en_d pok_d] wseq_abr
Aseq [clk_d en_d pok_d] [ready_d] wake_seq_rtl
Abr_out [ready_d] [READY] wseq_dbr
.ends wake_seq_ckt
