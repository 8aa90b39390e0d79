SHELL := bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEM ?= xschem
IVERILOG ?= iverilog

LEAVES := sample_switch rccm_p rccm_n trim_mirror comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl clean
all: netlists rtl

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

clean:
	rm -rf build

# TESTS: the Tcl tests, the pending list, then every signoff configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: test
test: all
	tclsh tests/all.tcl
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
