# letsample: builds everything from source into build/ (never committed).
#   make netlist   xschem leaf cells -> build/netlist/CELL.spice (in sequence)
#   make layout    Magic Tcl scripts of the drawn cells -> build/layout/CELL.gds
#   make sim       the main job: every bench at tt, then the results table
#   make figures   pictures of the drawn cells -> doc/figures/CELL_layout.png
#   make plots     the datasheet's curves from a signoff run (RUN=name) -> doc/figures/*.png
#   make crossings each block's shortest bench at the corner crossings -> doc/crossings.md
#   make seq-spice the routed sequencer's gate netlist -> netlist/ls_seq.spice
#   make testmode-255  the test sequence with hcnt 255 on ls_top -> doc/testmode-255.md
#   make test      the sequencer routed again, pytest, `signoff run` on each configuration,
#                  then signoff/pending
#   make clean

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ls_atten ls_switch ls_holdcap ls_clkgen ls_clkdrv ls_ota ls_bias ls_testgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# every bench of the main configuration, in its order
BENCHES = $(shell python3 -c 'import tomllib; \
  print(" ".join(b["name"] for b in tomllib.load(open("signoff/letsample.toml", "rb"))["bench"]))')

.PHONY: all netlist layout figures plots sim crossings test pytest signoff pending clean
.NOTPARALLEL:

all: netlist layout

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

# Each drawn cell is one Magic Tcl script, run in build/layout/; it writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout of $* wrote no GDS (build/layout/$*.log)"; exit 1; }

# Pictures of the drawn cells, rendered from the built GDS with the kit's layer colours.
figures: layout
	@mkdir -p doc/figures
	for c in $(DRAWN); do klayout -zz -r layout/render.py -rd gds=build/layout/$$c.gds \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -rd png=doc/figures/$${c}_layout.png || exit 1; done

# The datasheet's curves, from the waveforms that a signoff run of signoff/letsample.toml left.
RUN_SPEC ?= build/signoff/letsample/spec
plots:
	@test -n "$(RUN)" || { echo "plots: name the run, as in make plots RUN='run 7'"; exit 1; }
	python3 -m letsample.plots $(RUN_SPEC) --run "$(RUN)" --out doc/figures --table

# The main job: every bench at the typical corner, then the table of results.
sim: netlist layout
	signoff sim signoff/letsample.toml $(BENCHES) --corner tt --out build/signoff/sim
	@cat build/signoff/sim/spec/table.md

# Outside CI: the blocks' shortest benches at the corner crossings, recorded with their failures.
crossings: netlist layout
	python3 -m letsample.crossings

# The tests: pytest, then the whole sign-off of each configuration, then the open items.
test: netlist layout seq-rebuilt
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

pytest:
	python3 -m pytest -q tests

signoff: netlist layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# ls_seq as the kit's standard cells, from the gate netlist that `make flow` routes
.PHONY: seq-spice seq-rebuilt testmode-255
SEQ_GATES ?= build/flow/results/sky130hd/ls_seq/base/6_final.v

seq-spice:
	python3 netlist/gen_ls_seq.py $(SEQ_GATES)

# The committed netlist/ls_seq.spice again, from a fresh flow run, for signoff's rebuilt check
seq-rebuilt: flow
	@mkdir -p build/seq
	python3 netlist/gen_ls_seq.py $(SEQ_GATES) -o build/seq/ls_seq.spice

# Outside CI, about 40 minutes on one thread: the test mode with hcnt 255 on ls_top, recorded
testmode-255: netlist layout
	python3 -m letsample.testmode_record --hcnt 255

clean:
	rm -rf build

# ---- ls_seq: testbench around the model, reset test, OpenROAD flow ---------------------------
#   make seq-bench   self-checking testbench of ls_seq around model/ls_model.sv (Icarus)
#   make seq-reset   reset test of the RTL, then of the routed netlist from a flow run of its own
#   make flow        the stock OpenROAD flow on ls_seq -> build/flow/results/sky130hd/ls_seq/base
SEQ_RTL := rtl/ls_seq_clock_gate.sv rtl/ls_seq.sv
SEQ_MODEL ?= model/ls_model.sv
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_RESET_FLOW := build/seq/reset_flow

.PHONY: seq-bench seq-reset flow

seq-bench:
	@mkdir -p build/seq
	@iverilog -g2012 -o build/seq/seq_bench.vvp -s seq_bench tb/seq_bench.sv $(SEQ_MODEL) $(SEQ_RTL)
	@vvp -n build/seq/seq_bench.vvp

# The routed netlist comes from a flow run of this target's own, so that the test shares no
# results with `make flow`.
seq-reset:
	@mkdir -p build/seq
	@iverilog -g2012 -o build/seq/seq_reset_rtl.vvp -s seq_reset tb/seq_reset.sv $(SEQ_RTL)
	@vvp -n build/seq/seq_reset_rtl.vvp
	@echo "seq_reset: routing ls_seq into $(SEQ_RESET_FLOW) for the netlist test"
	@FLOW_WORK=$(SEQ_RESET_FLOW) flow/run_flow.sh > build/seq/reset_flow.out 2>&1 \
	  || { cat build/seq/reset_flow.out; exit 1; }
	@iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/seq/seq_reset_gates.vvp -s seq_reset \
	  tb/seq_reset.sv $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v \
	  $(SEQ_RESET_FLOW)/results/sky130hd/ls_seq/base/6_final.v
	@vvp -n build/seq/seq_reset_gates.vvp

flow:
	@flow/run_flow.sh

# ---- the real-number model ----------------------------------------------------------------
#   make model          the model bench at tt: block fits, the chain's pedestal, ped_err_mv, sndr_db
#   make model-records  outside CI: the model bench at every corner and the model's long records
#                       (a fine ramp and 8,192-sample spectra) -> doc/model-records.md
.PHONY: model model-records

model: netlist layout
	signoff sim signoff/letsample.toml model --corner tt --out build/signoff/model

model-records: netlist layout
	python3 -m letsample.model_records
