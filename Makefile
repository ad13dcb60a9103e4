# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of delta-guard
# ----------------------------------------------------------------------------

OPENVAF ?= openvaf
TCLSH   ?= tclsh
SIGNOFF ?= signoff

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all osdi test unit signoff hbm-sensitivity clean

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

# records runs/hbm_sensitivity.txt, kept out of CI for its run time
hbm-sensitivity: osdi
	$(TCLSH) scripts/hbm_sensitivity.tcl

clean:
	rm -rf build
