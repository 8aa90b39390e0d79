SHELL := bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEM ?= xschem
IVERILOG ?= iverilog

LEAVES := sample_switch rccm_p rccm_n trim_mirror comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl kit convert clean
all: netlists rtl kit

# LEAF SCHEMATICS of the mirrors, typed out from their device tables
.PHONY: leaves
leaves:
	tclsh xschem/leaves.tcl

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and parallel runs need the memory undo
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) --rcfile xschemrc -n -s -q -x -o build/xschem -N $*.spice \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# SEQUENCER
rtl: build/rtl/snap_pulse_seq.vvp
build/rtl/snap_pulse_seq.vvp: rtl/snap_pulse_seq.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

# KIT CELLS
# A run-time copy of the kit buffer for decks run outside signoff, which supplies it by name.
KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
kit: build/spice/kit_cells.spice
build/spice/kit_cells.spice: $(KIT_SPICE)
	@mkdir -p build/spice
	awk '/^\.subckt sky130_fd_sc_hd__buf_2 /{keep=1} keep{print} keep && /^\.ends/{keep=0}' $< > $@
	@grep -q '^\.ends' $@ || { echo "no buf_2 in $<"; rm -f $@; exit 1; }

# ONE CONVERSION at typical: make convert VIN=0.9
VIN ?= 0.85
convert: all
	tclsh benches/convert.tcl $(VIN)

clean:
	rm -rf build

# LAYOUT of the trim mirror, drawn by Magic in its own folder
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout
layout: build/layout/trim_mirror.gds
build/layout/trim_mirror.gds: layout/trim_mirror.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/trim_mirror.tcl > trim_mirror.log 2>&1
	@test -s $@ || { echo "no GDS from layout/trim_mirror.tcl, see build/layout/trim_mirror.log"; exit 1; }

# LAYOUT PICTURE, rendered by KLayout's Python module
PYTHON_EXE ?= python3
.PHONY: layout_png
layout_png: doc/plots/trim_mirror_layout.png
doc/plots/trim_mirror_layout.png: build/layout/trim_mirror.gds doc/plots/layout_png.py
	$(PYTHON_EXE) doc/plots/layout_png.py $< $@

# TESTS: the Tcl tests, the pending list, then every signoff configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: test
test: all
	tclsh tests/all.tcl
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
