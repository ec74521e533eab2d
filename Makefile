# letsample: builds everything from source into build/ (never committed).
#   make netlist   xschem leaf cells -> build/netlist/CELL.spice (in sequence)
#   make sim       the main job: every bench at tt, then the results table
#   make test      pytest, then `signoff run` on each configuration, then signoff/pending
#   make clean

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ls_atten ls_switch ls_holdcap ls_clkgen ls_clkdrv ls_ota ls_bias ls_testgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean
.NOTPARALLEL:

all: netlist

netlist: $(NETLISTS)

# xschem runs started together can exit 1 with no netlist: these run one at a time
# (.NOTPARALLEL), with the undo buffer in memory, and each output is checked.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf build
