# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of delta-guard
# ----------------------------------------------------------------------------

OPENVAF ?= openvaf
TCLSH   ?= tclsh
SIGNOFF ?= signoff

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all osdi test unit signoff hbm-sensitivity ballast-window crossings clean

all: osdi

osdi: build/osdi/scr.osdi

build/osdi/scr.osdi: va/scr.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

unit: osdi
	$(TCLSH) tests/run.tcl

signoff: osdi
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

# recorded studies, kept out of CI for their run time
hbm-sensitivity: osdi
	$(TCLSH) scripts/hbm_sensitivity.tcl

ballast-window: osdi
	$(TCLSH) scripts/ballast_window.tcl

crossings: osdi
	$(TCLSH) scripts/crossings.tcl

clean:
	rm -rf build
