# bowgm

Equation-based sizing of duty-cycled converter amplifiers on SKY130, for a sensor-node team
whose single-slope ADC powers up for each conversion and then sleeps. bowgm turns a
specification into W/L, Cc and bias with the lecture equations, proves its predictions
against ngspice, and hands the sizes to an Hdl21 schematic and a Python-written Magic layout
that `signoff` judges over corners, mismatch and extraction.

The first block is `ota`: a two-stage Miller OTA with enable and power-down (subcircuit
`ota vdd vss inp inn out en`), specified in signoff/ota.limits.toml. Its sizes are a hand
sizing (designs/ota/hand-sizing.md) until the sizer lands. What is not built or not met yet
is listed, a row each, in signoff/pending.

## Set-up

Tools this project needs on PATH: ngspice (45), magic (8.3), netgen, klayout, python3.11,
make, patch and **signoff**, the sign-off command of this machine (`signoff help`). Only a
last line `SIGNOFF PASS` from `signoff run` is signed off; SIGNOFF OPEN means every open
item is on signoff/pending, and is not a sign-off.

    make          # the main job: venvs, netlist and layout from source, signoff run
    make check    # the test command: pytest, netlist and layout from source,
                  # signoff run signoff/ota.toml, and signoff/pending printed

`make` builds the virtual environments .venv and .venv-hdl from the exact pins in
requirements.txt and netlist/requirements.txt, unless they are given as `PY=` and `PYHDL=`
(CI builds them once outside the tree, .ci/run). bowgm runs as `python -m bowgm` from this
folder and is never installed.

Other targets: `make netlist` (build/ota/ota.spice, from netlist/ota.py), `make layout`
(build/ota/ota.gds, from layout/ota.py through Magic), `make signoff`, `make pending`.

## Layout of the repository

| path | what it holds |
|---|---|
| designs/ota/ | the sizing file (single source of device sizes) and its hand arithmetic |
| netlist/ota.py | Hdl21 schematic generator (its own venv, .venv-hdl) |
| layout/ota.py | writes the Magic Tcl that draws the OTA with Magic's sky130 device generators |
| benches/*.sp | ngspice decks, one per bench; benches/README.md lists what each prints |
| signoff/ | ota.toml (sign-off configuration), ota.limits.toml (locked specification), pending |
| bowgm/ | Python package: sizing-file reader, bench runner, agreement checks |
| tests/ | pytest; cases/ (inputs the project writes), fixtures/ (files from elsewhere) |
| docs/ | review.md (design review findings and what covers each), reports/ |

Standalone bench runs go through signoff, which supplies corners, models and netlists:
`signoff sim signoff/ota.toml loop --schematic --corner tt`.
