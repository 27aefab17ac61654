# lna_core layout targets

LAYOUT_ROOT := $(patsubst %/layout/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LAYOUT_GDS  := $(LAYOUT_ROOT)/build/gds/lna_core.gds
LAYOUT_LOG  := $(LAYOUT_ROOT)/build/mag/lna_core.log
LAYOUT_PNG  := $(LAYOUT_ROOT)/doc/lna_core_layout.png
EXTRACT_RAW := $(LAYOUT_ROOT)/build/extract/lna_core_flat.spice
EXTRACT_LOG := $(LAYOUT_ROOT)/build/extract/lna_core.log
EXTRACTED   := $(LAYOUT_ROOT)/build/extracted/lna_core.spice

MAGIC      ?= magic
PYTHON_EXE ?= python3
TCLSH      ?= tclsh

.PHONY: layout layout-all extract layout-plot layout-clean

layout: $(LAYOUT_GDS)

layout-all: layout extract

extract: $(EXTRACTED)

# Magic drops to its prompt after a script error, so stdin is closed and the GDS is checked.
$(LAYOUT_GDS): $(LAYOUT_ROOT)/layout/lna_core.tcl
	@test -r "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
	  { echo "layout: no sky130A magicrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(dir $(LAYOUT_GDS)) $(dir $(LAYOUT_LOG))
	@rm -f $@
	cd $(LAYOUT_ROOT) && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/lna_core.tcl < /dev/null > $(LAYOUT_LOG) 2>&1 || true
	@grep '^lna_core:' $(LAYOUT_LOG) || true
	@test -s $@ || { tail -n 20 $(LAYOUT_LOG); echo "layout: Magic wrote no $@" >&2; exit 1; }

# Extract the flat core, capacitance only, as signoff does for parasitics = "c"
$(EXTRACT_RAW): $(LAYOUT_GDS) $(LAYOUT_ROOT)/layout/extract.tcl
	@mkdir -p $(dir $(EXTRACT_RAW))
	@rm -f $@
	cd $(LAYOUT_ROOT) && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/extract.tcl < /dev/null > $(EXTRACT_LOG) 2>&1 || true
	@grep '^extract:' $(EXTRACT_LOG) || true
	@test -s $@ || { tail -n 20 $(EXTRACT_LOG); echo "extract: Magic wrote no $@" >&2; exit 1; }

# Merge the fingers into the schematic's devices. A group that does not fit stops the build.
$(EXTRACTED): $(EXTRACT_RAW) $(LAYOUT_ROOT)/layout/merge_fingers.tcl $(LAYOUT_ROOT)/cells/lna_core.spice
	cd $(LAYOUT_ROOT) && $(TCLSH) layout/merge_fingers.tcl lna_core cells/lna_core.spice $(EXTRACT_RAW) $@

# The committed picture; needs the klayout module in PYTHON_EXE.
layout-plot: $(LAYOUT_GDS)
	cd $(LAYOUT_ROOT) && $(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) $(LAYOUT_PNG)

layout-clean:
	rm -f $(LAYOUT_GDS) $(LAYOUT_ROOT)/build/mag/lna_core* $(EXTRACTED)
	rm -rf $(LAYOUT_ROOT)/build/extract
