# hualna crossings

# Keep the includer's default goal: an included file's first target would otherwise take it.
crossings_goal := $(.DEFAULT_GOAL)

CROSSINGS := benches/crossings.toml
CROSSINGS_JOBS ?=
CROSSINGS_RUN = $(SIGNOFF) run $(CROSSINGS) --only spec $(CROSSINGS_JOBS)

.PHONY: crossings

crossings: SHELL := /bin/bash

# Run the crossings outside CI, then write runs/crossings.md whatever the verdict
# The locked limits are not included here, so the lock check is left out by --only spec.
crossings: tools logic extract
	@mkdir -p build
	@{ echo "command $(strip $(CROSSINGS_RUN))"; \
	   echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
	   git --no-optional-locks status --porcelain 2>/dev/null | sed 's/^/changed /'; } > build/crossings-run.commit
	@start=$$(date +%s); \
	  $(CROSSINGS_RUN) 2>&1 | tee build/crossings-run.log; \
	  status=$${PIPESTATUS[0]}; \
	  echo "seconds $$(( $$(date +%s) - start ))" >> build/crossings-run.commit; \
	  echo "exit $$status" >> build/crossings-run.commit; \
	  tclsh runs/crossings.tcl || exit 1; \
	  grep -q '^PASS  spec' build/crossings-run.log && exit $$status; \
	  echo "crossings: a row failed or could not run; see runs/crossings.md" >&2; exit 1

.DEFAULT_GOAL := $(crossings_goal)
