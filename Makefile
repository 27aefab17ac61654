# hualna: build, test and sign-off.
#   make            build everything from source and run the sign-off (signoff run, whole)
#   make check      what CI runs: build, unit tests, the whole sign-off, the pending list
#   make test       unit tests only (measurement code, fitter, sequencer)
#   make trim       the trim search at tt (records runs/trim.md, writes trim/codes.spice)
#   make fit        the fit report of Mmain and Maux (docs/fit-report.md)
#   make logic      the sequencer's d_cosim object and transistor-level netlist (build/logic)
#   make record     runs/signoff.md and the README's results from the last whole sign-off run
#   make plots      the datasheet's PNG plots from the last whole sign-off run (needs matplotlib)
# Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is pending.

SHELL := /bin/bash

include logic/Makefile

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hualna.toml

.PHONY: all check test signoff pending trim fit record plots tools clean

all: signoff

tools:
	@for t in ngspice iverilog yosys $(SIGNOFF) $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || \
	  { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }

test: tools logic
	$(PYTHON) -m pytest -q tests
	tests/logic/run.sh

# The whole sign-off; its last line is the verdict. SIGNOFF OPEN (exit 0) means every failure
# stands on signoff/pending; SIGNOFF FAIL or ERROR fails the target.
signoff: tools logic
	@mkdir -p build
	@{ echo "target $(MAKECMDGOALS)"; echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
	   git status --porcelain --untracked-files=no 2>/dev/null | sed 's/^/changed /'; } > build/signoff-run.commit
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-run.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) exit 1 ;; esac

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

check: test signoff pending

trim: tools logic
	$(PYTHON) trim/pick.py

fit: tools
	$(PYTHON) model/fit_report.py --out docs/fit-report.md

plots:
	$(PYTHON) docs/plots.py

record:
	$(PYTHON) runs/record.py

clean:
	rm -rf build
