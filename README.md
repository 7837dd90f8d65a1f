# gougeline

gougeline sizes a reconfigurable time-domain comparator and a stepped VGA on the IHP SG13G2 process. From one sizing file (design/comparator.json) it writes xschem schematics, ngspice benches and klayout.db layouts, so every view of a cell follows the same devices and wiring. The comparator is drawn whole. Its cells are delay_stage, a current-starved inverter stage whose delay is set by the input voltage (vin), tap_mux, which selects one of the seven taps of a line, mode_decoder, which turns the mode set[2:0] into stage enables and tap selects, and phase_detector, the arbiter that reports which line's edge came first, with both outputs held low while clk is low. The top cell tdc_comparator holds two lines of seven stages and a dummy stage, each with its multiplexer (cell tdc_line), mirrored about the axis, with the decoder and the detector. The VGA is not built yet, and its rows stand in signoff/pending with those of the benches still to come.

## Requirements

The following must be on PATH:

| tool | used for |
|---|---|
| signoff | the project's sign-off command, which is not part of this repository |
| ngspice | benches and the hand-calculation operating points |
| xschem | netlists from the generated schematics |
| magic, netgen | extraction and LVS, called by signoff |
| klayout | the kit's DRC deck, called by signoff |

The IHP SG13G2 kit must be installed as ihp-sg13g2 under $PDK_ROOT. Python 3.11 or later is needed. `make` installs the packages listed in pyproject.toml into a virtual environment of its own (Set-up).

## Set-up

With $PDK_ROOT set, the two commands are:

```
make signoff
make test
```

`make signoff` is the main job. It builds every view of the default sizing in design/comparator.json and runs `signoff run signoff/comparator.toml` on them. Every bench of tdc_comparator is a command that simulates signoff's RC extraction reduced by gougeline/parasitics.py in the run's folder. The function, decision and modes decks in benches/ are run that way by gougeline/benches/deckrun.py, then read by their post scripts. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, each row with the reason it is still open. `make test` runs the unit tests in tests/ with pytest. It builds the views first, because tests/test_extracted_stage.py, tests/test_extracted_cells.py and tests/test_extracted_detector.py extract the drawn cells with `signoff extract` and simulate them in ngspice at three corners, which takes longer than the rest.

Both commands make a virtual environment in .venv from pyproject.toml the first time, and again whenever pyproject.toml changes, and run everything with its Python, so python3 needs only its venv module and pip. `make test PYTHON=...` uses another interpreter that holds the packages instead. The sign-off's faults check rebuilds a patched copy of the project with `make all` (tests/faults/), and `make signoff` hands it the same interpreter. CI runs .ci/run, which installs the package into a fresh virtual environment of its own and then runs `make`, `make test` and the whole sign-off.

## Build

| target | result |
|---|---|
| `make` (all) | the virtual environment in .venv if PYTHON is not given, the sizing of design/comparator.json when its inputs have changed, schematics and symbols in build/xschem, netlists in build/netlist, layouts in build/gds, bench decks in build/benches |
| `make views` | rebuilds the schematics, symbols and bench decks and copies them into xschem/ and benches/ |
| `make test` | all, then `$(PYTHON) -m pytest -q tests` |
| `make signoff` | all, then `signoff run signoff/comparator.toml` |
| `make lvs-deck` | xschem's LVS netlists in build/lvs/netlist, then the kit's KLayout LVS deck on every cell, with build/lvs/report.md; fails on any mismatch or deck error |
| `make rules` | LU.b and the wide-metal spacing rules measured on every layout by gougeline/checks/rules.py; fails on any violation |
| `make calibration` | characterises the devices and the stage per corner for the sizing laws (gougeline/engine/calibration.py), cached in build/calibration |
| `make wiring` | extracts tdc_comparator with signoff and writes the wiring of its lines, multiplexers and detector to design/wiring.json, which the sizing reads |
| `make cost` | after `make signoff` (or with RUN=build/signoff/comparator of another checkout), counts the Newton iterations of every bench run that the sign-off made, per bench and corner, runs each deck again in build/cost to take its CPU time, and writes both beside the time budget of gougeline/checks/budget.toml into doc/cost.md; fails when a bench exceeds its line |
| `make step-case` | runs the time-step study of gougeline/checks/steps.py on Magic's full extraction, build/extracted/tdc_comparator.spice (from `signoff extract signoff/extraction.toml tdc_comparator`, which make runs): one cycle at every step against a 5 ps reference, and the settling of the decoder and the inputs, into tests/cases/steps |
| `make noise-long` | the trnoise bench's long form (gougeline/benches/noise.py, the starving devices' noise as a trnoise source in each input port; 100 mode-7 cycles, 8 gain runs and 150 stage-1 runs per corner) on Magic's extraction, build/extracted/tdc_comparator.spice, which the bench reduces as it does in signoff, at tt, ss_cold and ff_hot at once, about an hour on three cores, with the checks of the stages' independence; writes build/noise-long/summary.md and its copy doc/noise-long.md, and fails when a check is not held |
| `make device-noise-case` | the noise bench at ff_hot on Magic's extraction, its figure for the starving devices' noise as a white source in each input port held against the trnoise long form of doc/noise-long.md, into tests/cases/devicenoise/port_source.json |
| `make noise-case` | the schematic-level noise cases of gougeline/checks/noisecase.py at tt into tests/cases/noise: the trnoise bench with one trnoise source at each of the fourteen starving gates against one at each input port, and the bench's mode-1 figure against a probit fit over 1,200 decisions at the outputs |
| `make offset-case` | runs two offset_m7 samples at tt with `signoff sim` (it takes no fewer), then reads the first again by a search on the decision at the outputs, by the two-point form at ±10 mV and ±2 mV, and at 5 ps and 20 ps (gougeline/checks/offsetcase.py), into tests/cases/offset |
| `make reduction-case` | the modes bench and four samples of each offset bench at tt on the reduced netlist that the command benches simulate (gougeline/parasitics.py, written for the plain deck into build/reduced) and on Magic's full extraction (gougeline/checks/reductioncase.py), into tests/cases/reduction |
| `make drift-case` | runs two offset_drift samples at the three corners with `signoff sim`, then reads the first again by the two-point form at every V_com and at a 5 ps step (gougeline/checks/driftcase.py), into tests/cases/drift |
| `make crossings` | the function and decision benches at ss with 1.08 V and 125 °C, ff with 1.08 V and 125 °C, ff with 1.32 V and −40 °C, sf and fs at 1.2 V and 27 °C (signoff/crossings.toml, gougeline/checks/crossings.py), into build/crossings/table.md; fails when a crossing misses a row or gives no figure |
| `make datasheet` | after `make signoff` (or with RUN=build/signoff/comparator of another checkout), writes the datasheet of tdc_comparator from the run's report, values and logs into doc/datasheet.md and its figures into doc/datasheet; fails when the run lacks a row that the datasheet quotes, an input is missing or garbled, or no log names the extractor |
| `make clean` | removes build/ |

The connectivity of each cell is described once, in gougeline/cells/ (one module per cell, with the logic gates in gates.py), and its layout generator has the same name in gougeline/layout/. A cell can hold instances of other cells, and the schematic, the symbol, the netlist and the layout of a parent are all written from that description. The schematics and symbols in xschem/, those of the gates included, are committed. `make` rebuilds them into build/xschem and signoff compares the two, so after a change of sizing or wiring `make views` must be run and the new files committed with the change. The netlists are written by xschem from the built schematics with the kit's xschemrc, the layouts by `python -m gougeline layout` and the bench decks in benches/ by `python -m gougeline benches`, which signoff also compares with the committed ones. doc/floorplan.png is drawn from build/gds/tdc_comparator.gds by `python doc/floorplan.py`.

The generator can also be run on its own from the repository root:

```
python -m gougeline size
python -m gougeline schematics --design design/comparator.json --out build/xschem
python -m gougeline layout --design design/comparator.json --out build/gds
```

`python -m gougeline size` sizes the delay stage from the laws of gougeline/engine/laws.py, calibrated per corner by gougeline/engine/calibration.py and gougeline/engine/fixedpath.py, and writes the sizes with the predicted delay, energy, noise and offset of every mode and corner, and the trnoise source of each corner for the trnoise bench, into design/comparator.json. make runs it whenever the limits, design/wiring.json, the characterisation or the kit's models change. A row that no sizing can meet with the margin the design file states is refused with the row named, and the file is left as it was, unless the design file names the row in sizing.least_figure: the sizing then takes that row's least figure that meets the others and marks it out of reach (noise_m7 now). `python -m gougeline size --trade` prints the rows by the laws with one width of the present sizing changed at a time.

A design file that can't be read, names an unknown kit, lacks a device or has a size off the 5 nm grid is refused with a message, and nothing is written. An instance that names a port its cell does not have, or leaves one of its ports unconnected, is refused with the cell and the port named, and nothing is written. The layout command also refuses a size that the kit's rules can't draw, such as a gate length under 0.13 um.
