# gougeline

gougeline sizes a reconfigurable time-domain comparator and a stepped VGA on the IHP SG13G2 process. From one sizing file (design/comparator.json) it writes xschem schematics, ngspice benches and klayout.db layouts, so every view of a cell follows the same devices and wiring. Four cells are drawn so far: delay_stage, a current-starved inverter stage whose delay is set by the input voltage (vin), tap_mux, which selects one of the seven taps of a line, mode_decoder, which turns the mode set[2:0] into stage enables and tap selects, and phase_detector, the arbiter that reports which line's edge came first, with both outputs held low while clk is low. The top cell tdc_comparator and the VGA are not built yet, and their rows stand in signoff/pending.

## Requirements

The following must be on PATH:

| tool | used for |
|---|---|
| signoff | the project's sign-off command, which is not part of this repository |
| ngspice | benches and the hand-calculation operating points |
| xschem | netlists from the generated schematics |
| magic, netgen | extraction and LVS, called by signoff |
| klayout | the kit's DRC deck, called by signoff |

The IHP SG13G2 kit must be installed as ihp-sg13g2 under $PDK_ROOT. Python 3.11 or later is needed, with the packages listed in pyproject.toml:

```
python3 -m venv .venv
.venv/bin/pip install -e '.[test]'
```

## Set-up

With $PDK_ROOT set, the two commands are:

```
make signoff
make test
```

`make signoff` is the main job. It builds every view of the default sizing in design/comparator.json and runs `signoff run signoff/comparator.toml` on them. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, each row with the reason it is still open. `make test` runs the unit tests in tests/ with pytest. It builds the views first, because tests/test_extracted_stage.py, tests/test_extracted_cells.py and tests/test_extracted_detector.py extract the drawn cells with `signoff extract` and simulate them in ngspice at three corners, which takes longer than the rest.

Both commands use python3 unless PYTHON is given, for example `make test PYTHON=.venv/bin/python` with the virtual environment above. The sign-off's faults check rebuilds a patched copy of the project with `make all` (tests/faults/), which takes PYTHON from the environment, so with a virtual environment export PYTHON before `make signoff`. CI runs .ci/run, which installs the package into a fresh virtual environment and then runs `make`, `make test` and the whole sign-off.

## Build

| target | result |
|---|---|
| `make` (all) | schematics and symbols in build/xschem, netlists in build/netlist, layouts in build/gds |
| `make views` | rebuilds the schematics and symbols and copies them into xschem/ |
| `make test` | all, then `$(PYTHON) -m pytest -q tests` |
| `make signoff` | all, then `signoff run signoff/comparator.toml` |
| `make clean` | removes build/ |

The connectivity of each cell is described once, in gougeline/cells/ (one module per cell, with the logic gates in gates.py), and its layout generator has the same name in gougeline/layout/. A cell can hold instances of other cells, and the schematic, the symbol, the netlist and the layout of a parent are all written from that description. The schematics and symbols in xschem/, those of the gates included, are committed. `make` rebuilds them into build/xschem and signoff compares the two, so after a change of sizing or wiring `make views` must be run and the new files committed with the change. The netlists are written by xschem from the built schematics with the kit's xschemrc, and the layouts by `python -m gougeline layout`.

The generator can also be run on its own from the repository root:

```
python -m gougeline schematics --design design/comparator.json --out build/xschem
python -m gougeline layout --design design/comparator.json --out build/gds
```

A design file that can't be read, names an unknown kit, lacks a device or has a size off the 5 nm grid is refused with a message, and nothing is written. An instance that names a port its cell does not have, or leaves one of its ports unconnected, is refused with the cell and the port named, and nothing is written. The layout command also refuses a size that the kit's rules can't draw, such as a gate length under 0.13 um.
