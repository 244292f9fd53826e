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

.PHONY: all netlist layout rule-margins layout-plot sim test unit model-test model-parameters area-estimate datasheet-plots signoff crossings model-crossings startup-mismatch parasitics node-capacitance clean

all: netlist layout
	signoff sim $(CONFIG) accuracy --corner tt
	signoff sim $(CONFIG) supply --corner tt

netlist: $(NETLISTS)

# drawn blocks, written into build/layout (never committed)
DRAWN := bias_core out_src out_snk casc_bias control kick_ref startup
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	PYTHON=$(PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no layout written"; exit 1; }

rule-margins: layout
	for cell in $(DRAWN); do $(PYTHON) layout/rule_margins.py build/layout/$$cell.gds $$cell || exit 1; done

# capacitances of the bias nodes and outputs in each drawn block's extraction
parasitics: netlist layout
	signoff extract signoff/bias_core.toml $(DRAWN) > /dev/null
	$(PYTHON) layout/node_caps.py build/extracted/out_src.spice ISRC0:VDD ISRC1:VDD ISRC2:VDD ISRC3:VDD \
	  VP:VSS VCP:VSS --junction ISRC0 --junction ISRC1 --junction ISRC2 --junction ISRC3
	$(PYTHON) layout/node_caps.py build/extracted/out_snk.spice ISNK0:VDD ISNK1:VDD ISNK2:VDD ISNK3:VDD \
	  VP:VSS VCP:VSS VCN:VDD VNO:VDD
	$(PYTHON) layout/node_caps.py build/extracted/bias_core.spice VP:VSS VP:VN VP:VCN VCP:VSS VN:VDD VCN:VDD
	for cell in casc_bias control; do \
	  echo "$$cell"; $(PYTHON) layout/node_caps.py build/extracted/$$cell.spice VP:VSS VCP:VSS VN:VDD VCN:VDD || exit 1; \
	done

# small-signal capacitance of VN and VS of the drawn core at each corner
node-capacitance: netlist layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim sweeps/node_capacitance.toml node_capacitance --corner $$corner --out build/node-capacitance-$$corner || exit 1; \
	done

layout-plot: layout
	for cell in $(DRAWN); do $(PYTHON) doc/plot_layout.py build/layout/$$cell.gds $$cell doc/$${cell}_layout.png || exit 1; done

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# real-number model and its self-checking testbench, on the committed typical parameters
model-test:
	@mkdir -p build/model
	iverilog -g2012 -I model/tt -o build/model/giebel_bias_tb.vvp model/giebel_bias.sv model/giebel_bias_tb.sv
	vvp -n build/model/giebel_bias_tb.vvp

# model parameters of the three corners, characterised by the model bench and committed
model-parameters: netlist layout
	for corner in tt ss_cold ff_hot; do \
	  rm -rf build/model-$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model-$$corner || exit 1; \
	  mkdir -p model/$$corner; \
	  cp build/model-$$corner/spec/model/$$corner/giebel_bias_parameters.svh model/$$corner/ || exit 1; \
	done

# whole-IP area: drawn blocks as measured in the last bias_core run here, the rest estimated
area-estimate: netlist
	$(PYTHON) doc/area_estimate.py build/xschem build/signoff/bias_core/report.json

# datasheet curves from the figures of a whole signoff run, by default the last one here
RUN ?= build/signoff/giebel_bias/spec
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN) doc

signoff: netlist layout
	@echo '--- open items (signoff/pending)'
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/bias_core.toml

test: netlist layout unit model-test rule-margins signoff

# longer sweeps, outside CI; each writes its record into runs/
crossings: netlist layout
	sweeps/sweep.sh runs/crossings.md "Crossings" 0 "accuracy startup stability" "ss_cold_3v6 ff_hot_2v2 ss_cold_bcs ff_hot_wcs"

model-crossings: netlist layout
	sweeps/sweep.sh runs/model-crossings.md "Model at the crossings" 0 "model" "ss_cold_3v6 ff_hot_2v2 ss_cold_bcs ff_hot_wcs"

startup-mismatch: netlist layout
	sweeps/sweep.sh runs/startup-mismatch.md "Start-up under mismatch" 30 "startup_parts enable" "ss_cold ss_cold_3v6"

clean:
	rm -rf build
