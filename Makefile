# Giebel-Bias
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

BLOCKS := bias_core casc_bias startup kick_ref control out_src out_snk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIG := signoff/giebel_bias.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= accuracy

.PHONY: all netlist schematics retype layout rule-margins layout-plot sim test unit signoff crossings startup-mismatch clean

all: netlist
	signoff sim $(CONFIG) accuracy --corner tt
	signoff sim $(CONFIG) supply --corner tt

schematics:
	$(PYTHON) xschem/draw_blocks.py

netlist: $(NETLISTS)

# drawn core, written into build/layout (never committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/bias_core.gds

build/layout/bias_core.gds: layout/bias_core.tcl
	@mkdir -p build/layout
	PYTHON=$(PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout.log 2>&1 \
	  || { cat build/layout.log; exit 1; }
	@test -s $@ || { cat build/layout.log; echo "no layout written"; exit 1; }

rule-margins: layout
	$(PYTHON) layout/rule_margins.py build/layout/bias_core.gds bias_core

layout-plot: layout
	$(PYTHON) doc/plot_layout.py build/layout/bias_core.gds bias_core doc/bias_core_layout.png

# schematics typed out again into build/sch, which signoff compares with the committed ones
retype:
	$(PYTHON) xschem/draw_blocks.py build/sch

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist retype layout
	@echo '--- open items (signoff/pending)'
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/bias_core.toml

test: netlist layout unit rule-margins signoff

# longer sweeps, outside CI; each writes its record into runs/
crossings: netlist
	sweeps/sweep.sh runs/crossings.md "Crossings" 0 "accuracy startup stability" "ss_cold_3v6 ff_hot_2v2 ss_cold_bcs ff_hot_wcs"

startup-mismatch: netlist
	sweeps/sweep.sh runs/startup-mismatch.md "Start-up under mismatch" 30 "startup_parts enable" "ss_cold ss_cold_3v6"

clean:
	rm -rf build
