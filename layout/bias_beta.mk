# bias_beta layout targets

BETA_ROOT := $(patsubst %/layout/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BETA_GDS  := $(BETA_ROOT)/build/gds/bias_beta.gds
BETA_LOG  := $(BETA_ROOT)/build/mag/bias_beta.log
BETA_PNG  := $(BETA_ROOT)/doc/bias_beta_layout.png

MAGIC      ?= magic
PYTHON_EXE ?= python3

.PHONY: beta-layout beta-layout-plot beta-layout-clean

beta-layout: $(BETA_GDS)

layout-all: beta-layout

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

# The committed picture; needs the klayout module in PYTHON_EXE.
beta-layout-plot: $(BETA_GDS)
	cd $(BETA_ROOT) && $(PYTHON_EXE) layout/plot.py $(BETA_GDS) $(BETA_PNG)

beta-layout-clean:
	rm -f $(BETA_GDS) $(BETA_ROOT)/build/mag/bias_beta*
