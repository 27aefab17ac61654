# wake_seq routed netlist

# Write every placed cell, physical ones too
read_db $::env(RESULTS_DIR)/6_final.odb
write_verilog $::env(WAKE_SEQ_NETLIST)
