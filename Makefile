# milldam-guard build
PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := pass_stack gate_driver ctl_clamp bias divider comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/milldam_guard.toml

.PHONY: all netlist test sim signoff crossings clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# run the project's own script tests
test:
	tclsh tests/run.tcl

# run the main bench at typical
sim: netlist
	signoff sim $(CONFIG) function --corner tt

# run the whole sign-off
signoff: netlist
	signoff run $(CONFIG)

# run each block bench at the crossing corners and write doc/crossings.md
crossings: netlist
	tclsh scripts/crossings.tcl

clean:
	rm -rf build spec
