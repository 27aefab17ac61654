# Routed wake sequencer netlist

ROUTED_ROOT   := $(patsubst %/logic/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROUTED_WORK   := $(ROUTED_ROOT)/build/flow
ROUTED_CONFIG := $(ROUTED_ROOT)/logic/flow/config.mk
ROUTED_CELLS  := $(ROUTED_WORK)/wake_seq_routed.v
ROUTED_SPICE  := $(ROUTED_ROOT)/build/logic/wake_seq_routed.spice
ROUTED_INPUTS := $(ROUTED_ROOT)/logic/wake_seq.sv $(wildcard $(ROUTED_ROOT)/logic/flow/*)
YOSYS ?= yosys

ROUTED_FLOW    = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
                 DESIGN_CONFIG=$(ROUTED_CONFIG) WORK_HOME=$(ROUTED_WORK) NUM_CORES=2

.PHONY: logic-routed logic-routed-clean

logic-routed: $(ROUTED_SPICE)

# Run the stock flow afresh, then write every placed cell
# The flow leaves a parasitics file in its working folder, so it runs in
# build/flow.
$(ROUTED_CELLS): $(ROUTED_INPUTS)
	@test -r "$(FLOW_HOME)/Makefile" || { echo "logic-routed: FLOW_HOME does not hold the flow" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "logic-routed: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(ROUTED_WORK)
	mkdir -p $(ROUTED_WORK)
	@echo "logic-routed: stock flow in $(ROUTED_WORK)"
	cd $(ROUTED_WORK) && $(ROUTED_FLOW) finish > flow.log 2>&1 || { tail -n 30 flow.log; exit 1; }
	cd $(ROUTED_WORK) && WAKE_SEQ_NETLIST=$@ $(ROUTED_FLOW) run \
	  RUN_SCRIPT=$(ROUTED_ROOT)/logic/flow/netlist.tcl RUN_LOG_NAME_STEM=7_netlist > netlist.log 2>&1 || \
	  { tail -n 30 netlist.log; exit 1; }
	@test -s $@ || { echo "logic-routed: no netlist in $@" >&2; exit 1; }

# Convert to a SPICE subcircuit of kit cells
$(ROUTED_SPICE): $(ROUTED_CELLS) $(ROUTED_ROOT)/logic/flow/routed_spice.tcl
	@mkdir -p $(dir $@)
	cd $(ROUTED_ROOT) && $(YOSYS) -q -l $(ROUTED_WORK)/routed_spice.log -c logic/flow/routed_spice.tcl

logic-routed-clean:
	rm -rf $(ROUTED_WORK) $(ROUTED_SPICE)
