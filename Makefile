# hualna build, test and sign-off

SHELL := /bin/bash

include logic/Makefile
include layout/Makefile
include layout/bias_aux.mk
include layout/bias_beta.mk
include benches/crossings.mk
.DEFAULT_GOAL := all

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/lna_core.toml signoff/bias_aux.toml signoff/bias_beta.toml signoff/hualna.toml

.PHONY: all check test signoff pending trim mismatch p1db fit record plots tools clean

all: signoff

tools:
	@for t in ngspice iverilog vvp yosys openroad openvaf tclsh magic netgen klayout $(SIGNOFF) $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || \
	  { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }

test: tools logic layout-all
	$(PYTHON) -m pytest -q tests
	tests/logic/run.sh

# every configuration, each ending SIGNOFF PASS or OPEN (OPEN: every failure is pending)
signoff: tools logic layout-all
	@mkdir -p build
	@{ echo "target $(MAKECMDGOALS)"; echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
	   git status --porcelain --untracked-files=no 2>/dev/null | sed 's/^/changed /'; } > build/signoff-run.commit
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff-$$n.log; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$n.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit $$status ;; \
	    *) echo "make: $$c ended without a verdict of PASS or OPEN" >&2; exit 1 ;; esac; \
	done

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

check: test signoff pending

# records of long runs, kept in runs/
trim: tools logic layout-all
	$(PYTHON) trim/pick.py --extracted --jobs 4

mismatch: tools logic layout-all
	$(PYTHON) runs/mismatch.py --extracted

p1db: tools logic layout-all
	$(PYTHON) runs/p1db.py --jobs 2

fit: tools logic
	$(PYTHON) model/fit_report.py --out doc/fit-report.md

record:
	$(PYTHON) runs/record.py

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
