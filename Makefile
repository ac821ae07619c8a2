# Begrise read-out channel

CORNER ?= tt_1v20_27
CELLS := bias csa_amp csa_feedback shaper_amp shaper_network discriminator ladder
CHANNEL_BENCHES := event_5fc event_100fc pair_20fc widths
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)

NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQUENCER_PARAMS ?=
COSIM_DIR ?= build/cosim
COSIM := $(COSIM_DIR)/sequencer_cosim.so
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
DRAWN_CELLS := csa_feedback csa_amp shaper_network shaper_amp discriminator ladder bias
LAYOUTS := $(DRAWN_CELLS:%=build/layout/fixed/%.gds)

.PHONY: FORCE cosim all channel test tcltest rtltest signoff clean core model rate logic datasheet crossings sweep

all: $(NETLISTS) $(COSIM) $(LAYOUTS)

# LEAF NETLISTS
# xschem wants its own folder under HOME, and starts cleanly in parallel only
# with the undo buffer in memory.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# SEQUENCER FOR D_COSIM
# vlnggen names its library after the first .v source, so the sources are
# copied under that extension. Verilator still reads them as SystemVerilog.
# A variant with other parameters is built into a folder of its own, e.g.
#   make cosim COSIM_DIR=build/cosim_lag2 SEQUENCER_PARAMS="ShaperLag=2 MaskHold=3"
# and the parameters in force are kept beside the library.
$(COSIM_DIR)/parameters: FORCE
	@mkdir -p $(COSIM_DIR)
	@echo '$(SEQUENCER_PARAMS)' | cmp -s - $@ || echo '$(SEQUENCER_PARAMS)' > $@

$(COSIM): rtl/sequencer.sv rtl/sequencer_cosim.sv $(COSIM_DIR)/parameters
	@rm -rf $(COSIM_DIR)/sequencer_cosim_obj_dir $(COSIM_DIR)/*.v $@
	cp rtl/sequencer_cosim.sv $(COSIM_DIR)/sequencer_cosim.v
	cp rtl/sequencer.sv $(COSIM_DIR)/sequencer.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sequencer_cosim \
	  $(addprefix -G,$(SEQUENCER_PARAMS)) -Wno-SPECIFYIGN --timescale 1ns/1ps \
	  sequencer_cosim.v sequencer.v $(CELL_MODELS) > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }

cosim: $(COSIM)

# MAIN JOB
channel: all
	signoff sim signoff/channel.toml $(CHANNEL_BENCHES) --corner $(CORNER) --samples 0

# TESTS
test: tcltest rtltest signoff

tcltest:
	tclsh tests/all.tcl

rtltest:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequencer_tb tests/sequencer_tb.sv rtl/sequencer.sv \
	  rtl/sequencer_cosim.sv $(CELL_MODELS) 2> build/logic/sequencer_tb.compile.log \
	  || { cat build/logic/sequencer_tb.compile.log; exit 1; }
	vvp -n build/logic/sequencer_tb | tee build/logic/sequencer_tb.log
	@grep -q '^sequencer: [0-9]* passed, 0 failed$$' build/logic/sequencer_tb.log
	@grep -q '^reset_unknowns = 0$$' build/logic/sequencer_tb.log

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# CROSSINGS
# Run by hand before the corners are closed, never in CI.
crossings: all
	tclsh bench/crossings.tcl

# RESET SWEEP
# Run by hand, never in CI: S1 width against ShaperLag after 100 fC at both
# slow corners (doc/reset_sweep.rst).
sweep: all
	tclsh bench/reset_sweep.tcl

# DRAWN LEAVES
# One Magic run draws every cell, then the resistor layers are added.
$(LAYOUTS) &: $(wildcard layout/*.tcl) layout/fix_gds.py layout/draw.sh
	sh layout/draw.sh

core: all
	$(PYTHON_EXE) layout/plot.py doc/core_layout.png $(LAYOUTS)
	signoff run signoff/core.toml
	signoff sim signoff/channel.toml event_5fc event_100fc --corner $(CORNER)

# MODEL AND LOGIC
model: all
	signoff sim signoff/channel.toml model --corner $(CORNER)

# Run by hand, never in CI: a fresh characterisation at tt, then the trains.
rate: all
	tclsh model/rate.tcl

logic:
	signoff sim signoff/channel.toml logic flow

# DATASHEET
# From the last signoff run of each configuration and the rate record
datasheet:
	tclsh doc/datasheet.tcl

clean:
	rm -rf build
