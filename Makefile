# milldam-guard build
PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := pass_stack gate_driver ctl_clamp bias divider comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/milldam_guard.toml
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout extract plot plots lint test sim signoff crossings clean

all: netlist layout extract

netlist: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# draw the pass stack: GDS with its implant markers, and the n-well report
layout: build/layout/pass_stack.gds

build/layout/pass_stack.gds: layout/pass_stack.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pass_stack.tcl </dev/null >build/layout/pass_stack.log 2>&1 || { tail -20 build/layout/pass_stack.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/pass_stack.log; echo "no $@"; exit 1; }
	@cat build/layout/pass_stack_wells.md

# extract the pass stack (the sign-off's own match), merge its parallel fingers
# and series bars, and combine its parasitic capacitors per pair of nets
extract: build/extracted/pass_stack_merged.spice

build/extracted/pass_stack_merged.spice: build/layout/pass_stack.gds build/netlist/pass_stack.spice scripts/merge_fingers.tcl scripts/reduce_caps.tcl
	rm -f $@
	signoff extract signoff/pass_stack.toml pass_stack -D merged=""
	tclsh scripts/merge_fingers.tcl build/extracted/pass_stack.spice build/extracted/pass_stack_devices.spice
	tclsh scripts/reduce_caps.tcl build/extracted/pass_stack_devices.spice $@

# draw the pass stack layout to a PNG for the README (needs netpbm)
plot: doc/pass_stack.png

doc/pass_stack.png: build/layout/pass_stack.gds scripts/plot_layout.tcl
	LAYOUT_GDS=$< LAYOUT_TOP=pass_stack LAYOUT_PNG=$@ LAYOUT_TITLE='milldam-guard pass stack' \
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/plot_layout.tcl </dev/null

# draw the datasheet's plots from fresh simulations, and the layout (needs ImageMagick, netpbm)
plots: plot
	tclsh scripts/plots.tcl

# lint the real-number model
lint:
	verilator --lint-only -Wall model/milldam_guard.sv

# run the project's own script tests
test: lint
	tclsh tests/run.tcl

# run the main bench at typical, on the extracted stack it simulates
sim: netlist extract
	signoff sim $(CONFIG) function --corner tt

# run the whole sign-off
signoff: netlist
	signoff run $(CONFIG)

# run each block bench at the crossing corners and write doc/crossings.md
crossings: netlist
	tclsh scripts/crossings.tcl

clean:
	rm -rf build spec
