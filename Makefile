# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of delta-guard
# ----------------------------------------------------------------------------

OPENVAF ?= openvaf
TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
KLAYOUT ?= klayout
IVERILOG ?= iverilog
VVP     ?= vvp
VERILATOR ?= verilator
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all osdi layout layout-png test unit model-check signoff hbm-sensitivity ballast-window crossings \
        model-speed plots pad-edges clean

all: osdi layout build/extracted/input_core_sim.spice

osdi: build/osdi/scr.osdi

build/osdi/scr.osdi: va/scr.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

layout: build/gds/input_core.gds

build/gds/input_core.gds: layout/input_core.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/input_core.log 2>&1 \
	    || { cat build/gds/input_core.log; exit 1; }
	@test -s $@ || { cat build/gds/input_core.log; echo "layout: Magic wrote no $@" >&2; exit 1; }

# Magic's extraction, then the netlist that the benches simulate
build/extracted/input_core.spice: build/gds/input_core.gds ip/input_core.spice ip/follower.spice
	$(SIGNOFF) extract signoff/input_core.toml input_core -D simulated=

# Magic is run again on a lone MIM unit of each size, for the plate overlap
build/extracted/input_core_sim.spice: build/extracted/input_core.spice layout/extracted.tcl layout/mim_units.tcl
	MAGIC=$(MAGIC) MAGICRC=$(MAGICRC) $(TCLSH) layout/extracted.tcl $< $@

# committed view of the layout, for the documents
layout-png: build/gds/input_core.gds layout/plot.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=doc/input_core_layout.png -r layout/plot.py

unit: osdi
	$(TCLSH) tests/run.tcl

# self-checking testbench of the real-number model, in both simulators
model-check: model/delta_guard.sv tests/model_tb.sv
	@mkdir -p build/model
	$(IVERILOG) -g2012 -o build/model/model_tb.vvp model/delta_guard.sv tests/model_tb.sv
	cd build/model && $(VVP) -n model_tb.vvp > model_tb.log 2>&1; status=$$?; \
	    cat model_tb.log; test $$status -eq 0 && grep -q '^model_tb: PASS' model_tb.log
	$(VERILATOR) --binary --timing -j 4 --Mdir build/model/verilator --top-module model_tb \
	    -o model_tb model/delta_guard.sv tests/model_tb.sv > build/model/verilator.log 2>&1 \
	    || { cat build/model/verilator.log; exit 1; }
	cd build/model && ./verilator/model_tb > model_tb_verilator.log 2>&1; status=$$?; \
	    cat model_tb_verilator.log; test $$status -eq 0 && grep -q '^model_tb: PASS' model_tb_verilator.log

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit model-check signoff

# recorded studies, kept out of CI for their run time; each builds its own copy
hbm-sensitivity:
	$(TCLSH) scripts/hbm_sensitivity.tcl

ballast-window:
	$(TCLSH) scripts/ballast_window.tcl

crossings:
	$(TCLSH) scripts/crossings.tcl

model-speed:
	$(TCLSH) scripts/model_speed.tcl

pad-edges:
	$(TCLSH) scripts/pad_edges.tcl

# datasheet plots in doc/, from the benches of a copy of HEAD
plots:
	$(TCLSH) scripts/plots.tcl

clean:
	rm -rf build
