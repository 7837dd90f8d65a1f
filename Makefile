PYTHON ?= python3
override PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SOURCES := $(wildcard gougeline/*.py gougeline/cells/*.py gougeline/layout/*.py) design/comparator.json
CELLS := delay_stage tap_mux mode_decoder phase_detector

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

export PDK

.PHONY: all views test signoff clean

all: $(SCHEMATICS) $(NETLISTS) $(LAYOUTS)

$(SCHEMATICS) &: $(SOURCES)
	$(PYTHON) -m gougeline schematics --out build/xschem

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: build/xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@test -s $@

$(LAYOUTS) &: $(SOURCES)
	$(PYTHON) -m gougeline layout --out build/gds

# refresh the committed schematics and symbols, with those of the gates below the cells,
# after a change of sizing or wiring
views: $(SCHEMATICS)
	rm -f xschem/*.sch xschem/*.sym
	cp build/xschem/*.sch build/xschem/*.sym xschem/

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/comparator.toml

clean:
	rm -rf build
