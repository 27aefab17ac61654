# bias_aux layout targets

BIAS_AUX_ROOT        := $(patsubst %/layout/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BIAS_AUX_GDS         := $(BIAS_AUX_ROOT)/build/gds/bias_aux.gds
BIAS_AUX_LOG         := $(BIAS_AUX_ROOT)/build/mag/bias_aux.log
BIAS_AUX_PNG         := $(BIAS_AUX_ROOT)/doc/bias_aux_layout.png
BIAS_AUX_EXTRACT     := $(BIAS_AUX_ROOT)/build/extract/bias_aux_flat.spice
BIAS_AUX_EXTRACT_LOG := $(BIAS_AUX_ROOT)/build/extract/bias_aux.log

MAGIC      ?= magic
PYTHON_EXE ?= python3

.PHONY: layout-bias-aux extract-bias-aux layout-bias-aux-all layout-bias-aux-plot layout-bias-aux-clean

layout-bias-aux: $(BIAS_AUX_GDS)

extract-bias-aux: $(BIAS_AUX_EXTRACT)

layout-bias-aux-all: layout-bias-aux extract-bias-aux

# Build it with the core's layout-all wherever both files are included
layout-all: layout-bias-aux-all

# Magic drops to its prompt after a script error, so stdin is closed and the GDS is checked.
$(BIAS_AUX_GDS): $(BIAS_AUX_ROOT)/layout/bias_aux.tcl
	@test -r "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
	  { echo "layout: no sky130A magicrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(dir $(BIAS_AUX_GDS)) $(dir $(BIAS_AUX_LOG))
	@rm -f $@
	cd $(BIAS_AUX_ROOT) && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/bias_aux.tcl < /dev/null > $(BIAS_AUX_LOG) 2>&1 || true
	@grep '^bias_aux:' $(BIAS_AUX_LOG) || true
	@test -s $@ || { tail -n 20 $(BIAS_AUX_LOG); echo "layout: Magic wrote no $@" >&2; exit 1; }

# Extract the flat cell, capacitance only, as signoff does for parasitics = "c"
$(BIAS_AUX_EXTRACT): $(BIAS_AUX_GDS) $(BIAS_AUX_ROOT)/layout/extract.tcl
	@mkdir -p $(dir $(BIAS_AUX_EXTRACT))
	@rm -f $@
	cd $(BIAS_AUX_ROOT) && EXTRACT_CELL=bias_aux $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/extract.tcl < /dev/null > $(BIAS_AUX_EXTRACT_LOG) 2>&1 || true
	@grep '^extract:' $(BIAS_AUX_EXTRACT_LOG) || true
	@test -s $@ || { tail -n 20 $(BIAS_AUX_EXTRACT_LOG); echo "extract: Magic wrote no $@" >&2; exit 1; }

# The picture; needs the klayout module in PYTHON_EXE.
layout-bias-aux-plot: $(BIAS_AUX_GDS)
	cd $(BIAS_AUX_ROOT) && $(PYTHON_EXE) layout/plot.py $(BIAS_AUX_GDS) $(BIAS_AUX_PNG)

layout-bias-aux-clean:
	rm -f $(BIAS_AUX_GDS) $(BIAS_AUX_ROOT)/build/mag/bias_aux* $(BIAS_AUX_EXTRACT) $(BIAS_AUX_EXTRACT_LOG)
	rm -f $(BIAS_AUX_ROOT)/build/extract/bias_aux_flat.ext
