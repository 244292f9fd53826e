# Giebel-Bias
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

BLOCKS := bias_core casc_bias startup control out_src out_snk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIG := signoff/giebel_bias.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= accuracy

.PHONY: all netlist schematics retype sim test unit signoff clean

all: netlist
	signoff sim $(CONFIG) accuracy --corner tt
	signoff sim $(CONFIG) supply --corner tt

schematics:
	$(PYTHON) xschem/draw_blocks.py

netlist: $(NETLISTS)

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

signoff: netlist retype
	@echo '--- open items (signoff/pending)'
	@cat signoff/pending
	signoff run $(CONFIG)

test: netlist unit signoff

clean:
	rm -rf build
