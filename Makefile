# Begrise read-out channel

CORNER ?= tt_1v20_27
CELLS := bias csa_amp csa_feedback shaper_amp shaper_network discriminator ladder
CHANNEL_BENCHES := event_5fc event_100fc pair_20fc widths
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)

NETLISTS := $(CELLS:%=build/cells/%.spice)
COSIM := build/cosim/sequencer_cosim.so
CORE_CELLS := csa_feedback csa_amp shaper_network shaper_amp
LAYOUTS := $(CORE_CELLS:%=build/layout/fixed/%.gds)

.PHONY: all channel test tcltest rtltest signoff clean core model rate logic datasheet crossings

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
$(COSIM): rtl/sequencer.sv rtl/sequencer_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sequencer_cosim.sv build/cosim/sequencer_cosim.v
	cp rtl/sequencer.sv build/cosim/sequencer.v
	cd build/cosim && ngspice vlnggen -- --top-module sequencer_cosim \
	  sequencer_cosim.v sequencer.v > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }

# MAIN JOB
channel: all
	signoff sim signoff/channel.toml $(CHANNEL_BENCHES) --corner $(CORNER) --samples 0

# TESTS
test: tcltest rtltest signoff

tcltest:
	tclsh tests/all.tcl

rtltest:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/sequencer_tb tests/sequencer_tb.sv rtl/sequencer.sv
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

# DRAWN CORE
# One Magic run draws all four cells, then the resistor layers are added.
$(LAYOUTS) &: layout/core.tcl layout/fix_gds.py layout/draw.sh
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
