# ------------------------------------------------------------------------------
# Makefile   Geoquad build, simulation and sign-off targets
# ------------------------------------------------------------------------------

CELLS   := gq_bias gq_vco gq_inject gq_ppf gq_selector gq_outamp gq_detector
BUILD   := build
CONFIG  := signoff/geoquad.toml
BENCH   ?= function_tt
CORNER  ?= tt

.PHONY: all netlists layout layout_plots main test sim signoff records logic flow clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(CELLS:%=$(BUILD)/xschem/%.spice) $(BUILD)/cosim/gq_sequencer_cosim.vvp

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $(BUILD)/xschem $*

# sequencer for d_cosim in ngspice; the wrapper comes first, so that its
# timescale covers the sequencer
$(BUILD)/cosim/gq_sequencer_cosim.vvp: netlist/gq_sequencer_cosim.sv rtl/gq_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s gq_sequencer_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

LAYOUTS := gq_ppf gq_selector gq_outamp gq_vco

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl scripts/layout.tcl
	tclsh scripts/layout.tcl $*

$(LAYOUTS:%=$(BUILD)/layout/%.gds): layout/draw.tcl

# the oscillator's netlist with its arrays merged, for simulation
layout: $(BUILD)/layout/gq_vco.spice

$(BUILD)/layout/gq_vco.spice: $(BUILD)/layout/gq_vco.gds $(BUILD)/xschem/gq_vco.spice scripts/extract_merged.tcl
	tclsh scripts/extract_merged.tcl gq_vco

# views in doc/plots, outside CI; needs KLayout's Python module
layout_plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(BUILD)/layout/%.gds scripts/layout_plot.py
	python3 scripts/layout_plot.py $< $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# whole circuit at typical, with its table
main: netlists
	tclsh scripts/sim.tcl $(CONFIG) function_tt tt

# one bench at one corner: make sim BENCH=quadrant CORNER=ss_cold
sim: netlists
	tclsh scripts/sim.tcl $(CONFIG) $(BENCH) $(CORNER)

# runs recorded in doc/records.rst, outside CI
records: netlists
	tclsh scripts/records.tcl $(CONFIG)

signoff: netlists
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Test sequencer
# ------------------------------------------------------------------------------

# reset test in Icarus
logic:
	tclsh scripts/logic.tcl

# stock OpenROAD flow into build/flow, then its slack and violations
flow:
	tclsh scripts/flow.tcl

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)
