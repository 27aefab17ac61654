# bias_beta layout targets

BETA_ROOT := $(patsubst %/layout/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BETA_GDS  := $(BETA_ROOT)/build/gds/bias_beta.gds
BETA_LOG  := $(BETA_ROOT)/build/mag/bias_beta.log
BETA_PNG  := $(BETA_ROOT)/doc/bias_beta_layout.png
BETA_RAW  := $(BETA_ROOT)/build/extract/bias_beta_flat.spice
BETA_XLOG := $(BETA_ROOT)/build/extract/bias_beta.log
BETA_EXTRACTED := $(BETA_ROOT)/build/extracted/bias_beta.spice

MAGIC      ?= magic
PYTHON_EXE ?= python3
TCLSH      ?= tclsh

.PHONY: layout-bias-beta extract-bias-beta layout-bias-beta-plot layout-bias-beta-clean

layout-bias-beta: $(BETA_GDS)

extract-bias-beta: $(BETA_EXTRACTED)

layout-all: layout-bias-beta extract-bias-beta

# Magic drops to its prompt after a script error, so stdin is closed and the GDS is checked.
$(BETA_GDS): $(BETA_ROOT)/layout/bias_beta.tcl
	@test -r "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
	  { echo "layout: no sky130A magicrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(dir $(BETA_GDS)) $(dir $(BETA_LOG))
	@rm -f $@
	cd $(BETA_ROOT) && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/bias_beta.tcl < /dev/null > $(BETA_LOG) 2>&1 || true
	@grep '^bias_beta:' $(BETA_LOG) || true
	@test -s $@ || { tail -n 20 $(BETA_LOG); echo "layout: Magic wrote no $@" >&2; exit 1; }

# Extract the flat cell, capacitance only, as signoff does for parasitics = "c"
$(BETA_RAW): $(BETA_GDS) $(BETA_ROOT)/layout/extract.tcl
	@mkdir -p $(dir $(BETA_RAW))
	@rm -f $@
	cd $(BETA_ROOT) && EXTRACT_CELL=bias_beta $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/extract.tcl < /dev/null > $(BETA_XLOG) 2>&1 || true
	@grep '^extract:' $(BETA_XLOG) || true
	@test -s $@ || { tail -n 20 $(BETA_XLOG); echo "extract: Magic wrote no $@" >&2; exit 1; }

# Merge the fingers into the schematic's devices and drop the dummies. A group that does not
# fit stops the build.
$(BETA_EXTRACTED): $(BETA_RAW) $(BETA_ROOT)/layout/merge_fingers.tcl $(BETA_ROOT)/cells/bias_beta.spice
	cd $(BETA_ROOT) && $(TCLSH) layout/merge_fingers.tcl bias_beta cells/bias_beta.spice $(BETA_RAW) $@ \
	  > $(BETA_ROOT)/build/extract/bias_beta_merge.log
	@grep -v ' -> ' $(BETA_ROOT)/build/extract/bias_beta_merge.log

# The committed picture; needs the klayout module in PYTHON_EXE.
layout-bias-beta-plot: $(BETA_GDS)
	cd $(BETA_ROOT) && $(PYTHON_EXE) layout/plot.py $(BETA_GDS) $(BETA_PNG)

layout-bias-beta-clean:
	rm -f $(BETA_GDS) $(BETA_ROOT)/build/mag/bias_beta* $(BETA_EXTRACTED)
	rm -f $(BETA_ROOT)/build/extract/bias_beta*
