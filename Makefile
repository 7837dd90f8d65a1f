# without PYTHON, make keeps a virtual environment of its own in .venv, made from
# pyproject.toml whenever that changes
VENV := .venv
ifeq ($(origin PYTHON),undefined)
PYTHON := $(VENV)/bin/python
ENVIRONMENT := $(VENV)/installed
endif
override PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SOURCES := $(wildcard gougeline/*.py gougeline/*/*.py gougeline/*/templates/*.j2) design/comparator.json
CELLS := delay_stage tap_mux mode_decoder phase_detector tdc_comparator

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LVS_NETLISTS := $(CELLS:%=build/lvs/netlist/%.spice)
BENCHES := build/benches/function.sp build/benches/decision.sp build/benches/modes.sp

export PDK

.PHONY: all views test signoff lvs-deck rules cost calibration wiring step-case noise-long noise-case device-noise-case offset-case reduction-case drift-case crossings datasheet clean

EXTRACTED := build/extracted/tdc_comparator.spice
REDUCED := build/reduced/tdc_comparator.spice

all: $(SCHEMATICS) $(NETLISTS) $(LAYOUTS) $(BENCHES)

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# the sizing reruns when the laws, the characterisation decks, the limits, the drawn wiring
# or the kit's models change; it rewrites the design file only when its content changes,
# and the file is touched so that make sees it up to date
MODELS := $(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib \
                     $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/sg13g2_moslv_*.lib)
SIZING_INPUTS := signoff/comparator.limits.toml design/wiring.json $(MODELS) \
                 $(wildcard gougeline/engine/templates/calibration_*.sp.j2) \
                 $(addprefix gougeline/engine/,sizing.py calibration.py fixedpath.py laws.py noisesource.py stagenoise.py wiring.py) \
                 gougeline/benches/devicenoise.py \
                 $(addprefix gougeline/cells/,__init__.py gates.py delay_stage.py tap_mux.py mode_decoder.py phase_detector.py) \
                 gougeline/characterise/stage.py

design/comparator.json: $(SIZING_INPUTS) $(ENVIRONMENT)
	$(PYTHON) -m gougeline size
	@touch $@

$(SCHEMATICS) &: $(SOURCES) $(ENVIRONMENT)
	$(PYTHON) -m gougeline schematics --out build/xschem

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: build/xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@test -s $@

# the kit's MOS symbols write M instances for LVS, which the kit's KLayout deck needs
build/lvs/netlist/%.spice: build/xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' \
	  -o $(CURDIR)/build/lvs/netlist -N $*.spice $*.sch
	@test -s $@

$(LAYOUTS) &: $(SOURCES) $(ENVIRONMENT)
	$(PYTHON) -m gougeline layout --out build/gds

$(BENCHES) &: $(SOURCES) gougeline/benches/templates/comparator_bench.sp.j2 $(ENVIRONMENT)
	$(PYTHON) -m gougeline benches --out build/benches

# Magic's RC extraction of tdc_comparator, and the reduction that the command benches make of
# it in each run
$(EXTRACTED): $(LAYOUTS) $(NETLISTS) signoff/extraction.toml $(ENVIRONMENT)
	signoff extract signoff/extraction.toml tdc_comparator

$(REDUCED): $(EXTRACTED) gougeline/parasitics.py
	$(PYTHON) -m gougeline.parasitics $(EXTRACTED) $@

# the reduced netlist against Magic's full extraction at tt, into tests/cases/reduction
reduction-case: all $(REDUCED)
	$(PYTHON) -m gougeline.checks.reductioncase

# refresh the committed schematics and symbols, with those of the gates below the cells,
# and the bench decks after a change of sizing or wiring
views: $(SCHEMATICS) $(BENCHES)
	rm -f xschem/*.sch xschem/*.sym
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/benches/*.sp benches/

lvs-deck: $(LVS_NETLISTS) $(LAYOUTS)
	$(PYTHON) -m gougeline.checks.lvsdeck --out build/lvs $(CELLS)

# LU.b and the wide-metal spacing rules, measured by the project's own script
rules: $(LAYOUTS)
	$(PYTHON) -m gougeline.checks.rules $(LAYOUTS)

# the drawn lines' wiring from signoff's extraction of the comparator, which the sizing
# reads; run after a layout change, then make again
wiring: all
	signoff extract signoff/extraction.toml tdc_comparator
	$(PYTHON) -m gougeline.engine.wiring

# device and stage characterisation per corner, cached in build/calibration
calibration: $(ENVIRONMENT)
	$(PYTHON) -m gougeline.engine.calibration

# the Newton iterations and CPU time of every bench run of the last make signoff, or of the
# signoff run in RUN, against the time budget in gougeline/checks/budget.toml, into doc/cost.md;
# each run's deck is run again in build/cost to time it, two at a time
cost: RUN := build/signoff/comparator
cost: $(ENVIRONMENT)
	$(PYTHON) -m gougeline.checks.cost --run $(RUN) --copies build/cost --jobs 2 --out doc/cost.md

# the datasheet of tdc_comparator from the signoff run in RUN, into doc/datasheet.md and its
# figures in doc/datasheet
datasheet: RUN := build/signoff/comparator
datasheet: $(ENVIRONMENT)
	$(PYTHON) -m gougeline.checks.datasheet --run $(RUN) --out doc/datasheet.md

# the trnoise bench's long form on the extracted comparator (the starving devices' noise as a
# source in each input port), its three corners at once, with the checks of the stages'
# independence, into build/noise-long and doc/noise-long.md
noise-long: $(ENVIRONMENT) $(EXTRACTED)
	$(PYTHON) -m gougeline.benches.noiselong --netlist $(EXTRACTED) --out build/noise-long \
	  --doc doc/noise-long.md

# the noise bench at ff_hot with the starving devices' noise as a white source in each input
# port, against the trnoise bench's long form of doc/noise-long.md, into tests/cases/devicenoise
device-noise-case: $(ENVIRONMENT) $(EXTRACTED)
	$(PYTHON) -m gougeline.checks.devicenoisecase --netlist $(EXTRACTED)

# the schematic-level noise cases at tt: one trnoise source at each starving gate against one at
# each input port, and the bench's mode-1 figure against a probit fit over decisions, into
# tests/cases/noise (about 45 minutes on two cores)
noise-case: $(ENVIRONMENT) build/netlist/tdc_comparator.spice
	$(PYTHON) -m gougeline.checks.noisecase

# the first offset_m7 sample at tt read again by a search on the decision at the outputs, by the
# two-point form and at 5 ps and 20 ps, into tests/cases/offset
offset-case: $(ENVIRONMENT) all
	signoff sim signoff/comparator.toml offset_m7 --corner tt --samples 2
	$(PYTHON) -m gougeline.checks.offsetcase

# the first offset_drift sample at the three corners, read again by the two-point form at every
# V_com and at a 5 ps step (gougeline/checks/driftcase.py), into tests/cases/drift
drift-case: $(ENVIRONMENT) all
	signoff sim signoff/comparator.toml offset_drift --corner tt,ss_cold,ff_hot --samples 2 -j 2
	$(PYTHON) -m gougeline.checks.driftcase

# the function and decision benches at the five crossings of process, supply and temperature
# outside the locked corners, two runs at a time on cores 2 to 7, into build/crossings/table.md
crossings: $(ENVIRONMENT) all
	$(PYTHON) -m gougeline.checks.crossings

# each bench's time step against a 5 ps reference and the decoder's settling, into tests/cases/steps
step-case: $(ENVIRONMENT)
	$(PYTHON) -m gougeline.checks.steps

test: all
	$(PYTHON) -m pytest -q tests

# the faults check rebuilds a patched copy of the project with this PYTHON
signoff: all
	PYTHON=$(abspath $(PYTHON)) signoff run signoff/comparator.toml

clean:
	rm -rf build
