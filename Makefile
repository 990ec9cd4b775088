# dubhe-polar build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/dubhe_polar.toml
CONFIGS := signoff/dubhe_polar.toml signoff/dpa_array.toml

.PHONY: all netlists array layout extracted extracted-rows layout-picture logic flow flow-picture plots test check typical rowf-delay wakeup-settle96 clean

all: netlists array layout extracted logic

netlists: $(NETLISTS)

# Schematic of the drawn array, with the leaf cells that it holds
array: build/array/dpa_array.spice

build/array/dpa_array.spice: spice/dpa_array.spice build/xschem/dpa_site.spice build/xschem/dpa_cell.spice
	@mkdir -p build/array
	cat $^ > $@

# Netlist one leaf cell
# xschem writes no parameters on the .subckt line of a top cell, so the weight
# parameter of dpa_cell is added here with its default of one unit.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; rm -f $@; exit 1; }
	@if grep -q "'units'" $@; then sed -i 's/^\(\.subckt $* .*[^ ]\) *$$/\1 units=1/' $@; fi

# Layout of the array, drawn in Magic with the kit's device generators
layout: build/layout/dpa_array.mag

build/layout/dpa_array.mag: layout/dpa_array.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/dpa_array.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@if grep -i '^error' build/layout/magic.log; then rm -f $@; exit 1; fi
	@grep -q '<< end >>' $@ || { echo "Magic wrote no $@"; exit 1; }

# Extracted array with its parallel units merged, which signoff/dpa_array.toml signs off
# signoff extract writes build/extracted/dpa_array.spice with every unit as its own device.
extracted: build/array/dpa_array_merged.spice

build/array/dpa_array_merged.spice: build/layout/dpa_array.mag build/array/dpa_array.spice scripts/merge_units.tcl
	signoff extract -D merged= signoff/dpa_array.toml
	tclsh scripts/merge_units.tcl build/extracted/dpa_array.spice $@

# Rows that the specification judges on the extracted array, at tt, in two lanes of runs
# signoff sim exits 1 for a row that misses its limit as well as for a failed run, so only a
# higher status stops here, and scripts/extracted_rows.tcl fails where a run left no figure.
EXTRACTED_ARRAY := -D array_schematic=spice/dpa_array.spice -D array_layout=build/layout/dpa_array.mag \
  -D array_extracted=build/array/dpa_array_merged.spice
EXTRACTED_ROWS := build/extracted_rows

extracted-rows: all
	rm -rf $(EXTRACTED_ROWS) && mkdir -p $(EXTRACTED_ROWS)
	echo $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo +) > $(EXTRACTED_ROWS)/commit
	@run() { \
	  local code; \
	  echo "running $$1 on the extracted array"; \
	  signoff sim $(CONFIG) "$$@" --corner tt $(EXTRACTED_ARRAY) --out $(EXTRACTED_ROWS)/$$1 > $(EXTRACTED_ROWS)/$$1.log 2>&1; \
	  code=$$?; echo "$$1 ended with status $$code"; [ $$code -le 1 ]; }; \
	run inl & inl=$$!; \
	failed=0; \
	for bench in "pout --at temp=27" ripple18 ripple33; do run $$bench || failed=1; done; \
	wait $$inl || failed=1; \
	exit $$failed
	tclsh scripts/extracted_rows.tcl $(EXTRACTED_ROWS) $$(cat $(EXTRACTED_ROWS)/commit) \
	  pout:pout_full inl:inl ripple18:spur_vdd18 ripple33:spur_vdd33 > $(EXTRACTED_ROWS)/figures.txt
	cat $(EXTRACTED_ROWS)/figures.txt

# Pictures of the drawn array for the docs, from the GDS that signoff writes
layout-picture: layout
	signoff extract -D merged= signoff/dpa_array.toml
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/dpa_array.gds dpa_array doc/dpa_array.png
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/dpa_array.gds dpa_array doc/dpa_array_row.png -40 150 60 200

# Plots and results table of the datasheet, from the last whole sign-off run
plots:
	tclsh scripts/datasheet_plots.tcl build/signoff/dubhe_polar doc/plots build/signoff/dpa_array

logic:
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl
	iverilog -g2012 -o build/logic/dubhe_ctrl.vvp rtl/dubhe_ctrl.sv

# Stock OpenROAD flow of dubhe_ctrl at the slow and fast corners
flow:
	rm -rf build/flow && mkdir -p build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow finish \
	  > build/flow/flow.log 2>&1 || { tail -20 build/flow/flow.log; exit 1; }

# Picture of the routed logic for the docs, from the flow's GDS
FLOW_GDS := build/flow/results/sky130hd/dubhe_ctrl/base/6_final.gds

flow-picture:
	test -f $(FLOW_GDS) || $(MAKE) flow
	$(PYTHON_EXE) flow/plot_block.py $(FLOW_GDS) doc/dubhe_ctrl_flow.png

# Unit tests of the measurement scripts
test: logic
	tclsh tests/unit/all.tcl

# Main job at the typical corner
typical: all
	signoff sim $(CONFIG) function --corner tt

# Function run at tt with 50 ps added on the ROWF lines, in a copy of the project
rowf-delay: all
	rm -rf build/rowf_delay && mkdir -p build/rowf_delay/build
	cp -r Makefile benches scripts signoff spice xschem rtl tests build/rowf_delay/
	cp -r build/xschem build/logic build/rowf_delay/build/
	patch -d build/rowf_delay -p1 < tests/cases/rowf_delay.patch
	cd build/rowf_delay && signoff sim signoff/dubhe_polar.toml function --corner tt | tee rowf_delay.log

# Wake-up at tt with SETTLE at 96 clocks, in a copy of the project
wakeup-settle96: all
	rm -rf build/wakeup96 && mkdir -p build/wakeup96/build
	cp -r Makefile benches scripts signoff spice xschem rtl tests build/wakeup96/
	cp -r build/xschem build/logic build/wakeup96/build/
	patch -d build/wakeup96 -p1 < tests/cases/wakeup_settle96.patch
	cd build/wakeup96 && signoff sim signoff/dubhe_polar.toml wakeup --corner tt | tee wakeup96.log

# Sign off every configuration at once: the array's few runs share the cores with the
# whole circuit's long queue
check: all test
	@mkdir -p build/check
	@pids=(); for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$$([ $$name = dpa_array ] && echo 3 || nproc); \
	  signoff run $$config -j $$jobs > build/check/$$name.log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
