# ------------------------------------------------------------------------------
# Makefile   Geoquad build, simulation and sign-off targets
# ------------------------------------------------------------------------------

CELLS   := gq_bias gq_vco gq_inject gq_ppf gq_selector gq_outamp gq_detector
BUILD   := build
CONFIG  := signoff/geoquad.toml
BENCH   ?= function_tt
CORNER  ?= tt

.PHONY: all netlists main test sim signoff records clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $(BUILD)/xschem $*

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: layout layout_plots
layout: $(BUILD)/layout/gq_selector.gds

$(BUILD)/layout/gq_selector.gds: layout/gq_selector.tcl scripts/layout.tcl
	tclsh scripts/layout.tcl gq_selector

# views in doc/plots, outside CI; needs KLayout's Python module
layout_plots: doc/plots/gq_selector_layout.png

doc/plots/gq_selector_layout.png: $(BUILD)/layout/gq_selector.gds scripts/layout_plot.py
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
# Tests
# ------------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)
