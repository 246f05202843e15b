# sanfrontsizer

sanfrontsizer sizes, draws and characterises the readout channel under one SiPM macro-pixel on sky130A at 1.2 V. A flavour file describes the SiPM. From it the tool extracts the output line's capacitance in Magic, sizes every device from its own gm/ID tables, trims the DAC currents and the threshold resistor against operating points of the kit's models, renders the channel netlist and the testbenches from Jinja2 templates, and writes the Magic Tcl that draws the layout.

## Commands

| command | what it does |
|---|---|
| `make` | installs the package and builds the default flavour (small): gm/ID tables, netlist, sizing record, layout and benches under `build/`, and prints the sizing table |
| `make build-all` | builds both flavours |
| `make extract` | extracts both layouts through `signoff extract` and merges Magic's fingers into parallel groups for the benches (`build/extracted/`) |
| `make test` | runs the tests (pytest) |
| `make ring-check` | checks that every analog transistor of the built layouts lies inside a guard ring of its own type |
| `make signoff` | builds, extracts and signs off the flavour given by `FLAVOUR` (default small) |
| `make jitter` | runs the jitter bench outside the sign-off on both extracted cells at tt (about 5 minutes for the small flavour and 9 for the large one) and draws the datasheet's arrival-time histograms |

`make build FLAVOUR=large` builds one flavour. `python3 -m sanfrontsizer size flavours/small.yaml` prints the sizing table alone.

## Requirements

ngspice 45, Magic 8.3, netgen and KLayout on PATH, the sky130A kit under `$PDK_ROOT`, and Python 3.10 or later with the packages in `pyproject.toml` (numpy, jinja2, pytest, PyYAML, klayout and matplotlib). `.ci/run` installs them.

Sign-off needs the `signoff` command. It runs the kit's DRC and LVS, extracts the layout, runs the benches of `signoff/channel.toml` at the three corners of the specification and holds every row of `signoff/channel.limits.toml` and the project's own rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which lists every row, cell and fault not met or not built yet, with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `sanfrontsizer/` | the package: flavour loading, SiPM step and line capacitance, gm/ID tables, passives from the kit's models, sizing and trimming, netlist, sizing record and bench rendering, layout writer, the merging of extracted fingers, the benches' own measurements (`measure/`), command line |
| `sanfrontsizer/templates/` | Jinja2 templates of the channel netlist, the benches and the layout Tcl |
| `flavours/` | `small.yaml` and `large.yaml` |
| `signoff/` | `channel.toml`, `extraction.toml`, the locked limits files and `pending` |
| `tests/` | pytest; `cases/` holds inputs written for the tests, `faults/` the planted patches |
| `doc/` | the channel datasheet, the design review table, the CI budget, the jitter bench's study, and the probes with their decks (`doc/probes/`) |
