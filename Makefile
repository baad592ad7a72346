# hodsar column: netlists, sequencer library, benches and tests

# the machine's environment may name another kit in PDK: this project is on IHP alone
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlist seq test stair signoff crossings clean

all: netlist seq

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

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps all
	python3 -m pytest -q tests

stair: deps all
	signoff sim signoff/column.toml std_stair --corner tt
	cat $(BUILD)/signoff/column.sim.std_stair/spec/std_stair/tt/post.log

signoff: deps all
	signoff run signoff/column.toml

# each block's shortest bench and both staircases at the crossings of the specification's ranges
# (crossings/crossings.toml), outside CI: about 20 runs, the staircases several CPU-minutes each
CROSSING_CORNERS := ss_cold_bcs,ff_hot_low,ff_hot_low_wcs,ss_hot_low
CROSSING_BENCHES := std_stair fast_stair preamp noise polarity

crossings: deps all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out $(BUILD)/crossings
	cat $(BUILD)/crossings/spec/table.md

clean:
	rm -rf $(BUILD)
