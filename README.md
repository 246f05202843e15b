# sanfrontsizer

sanfrontsizer sizes, draws and characterises the readout channel under one SiPM macro-pixel on sky130A at 1.2 V. A flavour file describes the SiPM. From it the tool extracts the output line's capacitance in Magic, sizes every device from its own gm/ID tables, renders the channel netlist and the testbenches from Jinja2 templates, and writes the Magic Tcl that draws the layout.

## Commands

| command | what it does |
|---|---|
| `make` | installs the package and builds the default flavour (small): gm/ID tables, netlist, layout and benches under `build/`, and prints the sizing table |
| `make test` | runs the tests (pytest) |

`make build FLAVOUR=large` builds the large flavour, `make ring-check` checks that every analog transistor of the built layouts lies inside a guard ring of its own type, and `make signoff` runs the sign-off of the built flavour. `python3 -m sanfrontsizer size flavours/small.yaml` prints the sizing table alone.

## Requirements

ngspice 45, Magic 8.3, netgen and KLayout on PATH, the sky130A kit under `$PDK_ROOT`, and Python 3.10 or later with the packages in `pyproject.toml` (numpy, scipy, pandas, jinja2, spicelib, matplotlib, pytest and PyYAML, and klayout for the guard-ring check). Every listed package is served by the registry and is installed as named.

Sign-off needs the `signoff` command. It runs the kit's DRC and LVS, extracts the layout, runs the benches at the three corners of the specification and holds every row of `signoff/channel.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which lists every row, cell and fault not met or not built yet, with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `sanfrontsizer/` | the package: flavour loading, SiPM step and line capacitance, gm/ID tables, sizing, netlist and bench rendering, layout writer, command line |
| `sanfrontsizer/templates/` | Jinja2 templates of the channel netlist, the benches and the layout Tcl |
| `flavours/` | `small.yaml` and `large.yaml` |
| `signoff/` | `channel.toml`, the locked limits files and `pending` |
| `tests/` | pytest; `cases/` holds inputs written for the tests |
| `doc/` | the channel datasheet, the design review table and the CI budget |
