# wake_seq constraints

# Clock
create_clock -name CLK -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports ready]

# Derate cells and nets by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# EN and POK are asynchronous to CLK and go to the synchroniser, the flop
# clears and the clock gate. Bound them to one period from the pin, with no
# hold or removal check, so that run arrives within the cycle that the wake
# count assumes.
set_input_delay 0.0 -clock CLK [get_ports {en pok}]
set_max_delay 31.25 -ignore_clock_latency -from [get_ports {en pok}]
set_false_path -hold -from [get_ports {en pok}]

# Time READY to CLK, leaving a third of the period to the receiver
set_output_delay -max 10.0 -clock CLK [get_ports ready]
set_output_delay -min 0.0 -clock CLK [get_ports ready]
