# hodsar column: netlists, sequencer library, benches and tests

# the machine's environment may name another kit in PDK: this project is on IHP alone
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlist seq layout extract test stair signoff crossings plots curves clean

all: netlist seq layout extract

netlist: $(NETLISTS)

# xschem writes each leaf cell as a .subckt; several at once need their own undo store
$(BUILD)/xschem/%.spice: cells/%.sch | $(BUILD)/xschem
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) --netlist_filename $*.spice $<
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@ || { rm -f $@; echo 'xschem could not find a symbol'; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

# sequencer library
SEQ_RTL := rtl/sar_seq_cosim.sv rtl/sar_seq.sv

# vlnggen works in its current folder and names the library after a .v source, so
# with .sv sources it writes ".so": build in a scratch folder and rename
$(BUILD)/seq/sar_seq.so: $(SEQ_RTL)
	rm -rf $(BUILD)/seq/vlnggen
	mkdir -p $(BUILD)/seq/vlnggen
	cd $(BUILD)/seq/vlnggen && ngspice vlnggen -- -Wall --top-module sar_seq_cosim $(abspath $(SEQ_RTL)) </dev/null
	mv $(BUILD)/seq/vlnggen/.so $@

seq: $(BUILD)/seq/sar_seq.so
# end sequencer library

# drawn cells: layout/CELL.tcl (each sources layout/draw.tcl) writes build/layout/CELL.gds. Each
# script runs in a folder of its own, because Magic names generated devices from a fixed seed and
# writes them beside the script's work; the cell's GDS then moves up to build/layout. The core
# comes last: it reads the three blocks' GDS
LAYOUT_CELLS := sampler preamp latch bias core
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout:
	rm -rf $(BUILD)/layout
	for c in $(LAYOUT_CELLS); do \
	  mkdir -p $(BUILD)/layout/work/$$c && cd $(BUILD)/layout/work/$$c || exit 1; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout)/$$c.tcl </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }; \
	  ! grep -q 'Error parsing' magic.log || { grep -A3 'Error parsing' magic.log; exit 1; }; \
	  test -s $$c.gds || { echo "layout: no $$c.gds from layout/$$c.tcl"; exit 1; }; \
	  mv $$c.gds ../.. && cd $(abspath .) || exit 1; \
	done

# the column simulates the drawn cells from the sign-off's own extraction (signoff extract, on the
# core's configuration), with each transistor's parallel fingers merged by layout/extracted.py.
# The core's configuration names the merged core as its netlist, so the extraction runs with that
# name empty (-D core_netlist=); the core's schematic is the hand-written spice/core.spice
extract: layout netlist
	rm -rf build/extracted $(BUILD)/merged
	signoff extract signoff/core.toml -D core_netlist= $(LAYOUT_CELLS)
	mkdir -p $(BUILD)/merged
	for c in $(LAYOUT_CELLS); do \
	  s=$(BUILD)/xschem/$$c.spice; test $$c != core || s=spice/core.spice; \
	  python3 layout/extracted.py build/extracted/$$c.spice $$s $(BUILD)/merged/$$c.spice || exit 1; \
	done
# end drawn core

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps all
	python3 -m pytest -q tests

stair: deps all
	signoff sim signoff/column.toml std_stair --corner tt
	cat $(BUILD)/signoff/column.sim.std_stair/spec/std_stair/tt/post.log

signoff: deps all
	signoff run signoff/core.toml
	signoff run signoff/column.toml

# each block's shortest bench and both staircases at the crossings of the specification's ranges
# (crossings/crossings.toml), outside CI: about 20 runs, the staircases several CPU-minutes each
CROSSING_CORNERS := ss_cold_vddh_high,ss_cold_bcs,ff_hot_low,ff_hot_wcs
CROSSING_BENCHES := std_stair fast_stair preamp noise polarity bbm bias

crossings: deps all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out $(BUILD)/crossings
	cat $(BUILD)/crossings/spec/table.md

# datasheet plots of the drawn cells and the core's floorplan, from build/layout/CELL.gds
plots: deps layout
	python3 layout/plot.py --gds-dir $(BUILD)/layout --out doc

# datasheet curves (doc/staircase.png, doc/wake.png, doc/model_dnl_inl.png) from the run folders that
# the column's sign-off leaves: run `make signoff` (or CI) first
curves: deps
	python3 -m hodsar.plots --report $(BUILD)/signoff/column --out doc

clean:
	rm -rf $(BUILD)

# --- sequencer verification -------------------------------------------------------------
# The self-checking bench (Verilator) and the reset test (Icarus), built from source in build/logic
# on every run. Each prints its figures (failures; reset_unknowns, reset_pulses) and stops make when one
# is not zero, or when a compile or run fails. LOGIC_FLAGS=+figures leaves the figures to the caller (the
# sign-off's rows), so that only a run that could not finish stops make.
LOGIC := $(BUILD)/logic
LOGIC_BENCH := rtl/sar_seq.sv rtl/sar_seq_cosim.sv verif/sar_seq_model.sv verif/tb_sar_seq.sv
LOGIC_RESET := rtl/sar_seq.sv verif/tb_sar_seq_reset.sv

.PHONY: logic
LOGIC_FLAGS :=

logic:
	rm -rf $(LOGIC)
	mkdir -p $(LOGIC)
	verilator --binary --timing --timescale 1ns/1ps -Wall -j 2 --top-module tb_sar_seq \
	  -Mdir $(LOGIC)/bench -o tb_sar_seq $(LOGIC_BENCH) >$(LOGIC)/verilator.log 2>&1 \
	  || { tail -30 $(LOGIC)/verilator.log; exit 1; }
	$(LOGIC)/bench/tb_sar_seq $(LOGIC_FLAGS)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC)/reset.vvp $(LOGIC_RESET)
	vvp -n $(LOGIC)/reset.vvp $(LOGIC_FLAGS)
# --- end sequencer verification ---------------------------------------------------------

# sequencer through the kit's stock OpenROAD flow (flow/run.sh): build/flow and the routed
# block's figures, about 3 CPU-minutes on 2 cores
.PHONY: flow
flow:
	bash flow/run.sh
# end sequencer flow
