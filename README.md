# bowgm

Equation-based sizing of duty-cycled converter amplifiers on SKY130, for a sensor-node team
whose single-slope ADC powers up for each conversion and then sleeps. bowgm turns a
specification into W/L, Cc and bias with the lecture equations, proves its predictions
against ngspice, and hands the sizes to an Hdl21 schematic and a Python-written Magic layout
that `signoff` judges over corners, mismatch and extraction.

Four blocks are built, each specified in its locked signoff/NAME.limits.toml:

| block | subcircuit | what it is |
|---|---|---|
| ota | `ota vdd vss inp inn out en` | two-stage Miller OTA with enable and power-down |
| comparator | `comparator vdd vss inp inn out en` | uncompensated two-stage comparator with enable and power-down, for the ramp |
| integrator | `integrator vdd vss vstart rst out en` | the ramp: the OTA as a subcell, res_xhigh_po and cap_mim_m3_1, reset switch |
| adc8 | `adc8 vdd vss vstart vin rst en cmp` | the 8-bit single-slope converter's analog part: the integrator's ramp into the comparator; its sequencer and counter are Verilog (rtl/adc8_seq.v) run beside it through ngspice's d_cosim |

Sizes come from the sizer (`python -m bowgm size NAME`, from designs/NAME/spec.toml and the
device tables); the OTA's hand arithmetic is in designs/ota/hand-sizing.md. What is not built
or not met yet is listed, a row each, in signoff/pending.

Each block NAME has the same set of files (architecture 12.5): designs/NAME/ (block.toml,
spec.toml, topology.toml, NAME.sizing.json), layout/NAME.py (its floorplan), benches/NAME/,
signoff/NAME.toml and the locked signoff/NAME.limits.toml. The Makefile's BLOCKS lists the
blocks built so far (today `ota comparator integrator adc8`); a block of BLOCKS without one of its files is an error.
The commands take the block: `python -m bowgm size NAME`, `python -m bowgm proof NAME`,
`python -m bowgm datasheet NAME`, `$PYHDL netlist/build.py NAME SIZING.json OUT.spice`,
`python layout/NAME.py SIZING.json OUTDIR` and `python layout/check.py NAME LAYOUT.gds`.

## Set-up

Tools this project needs on PATH: ngspice (45, with its d_cosim code model and the ivlng
bridge), magic (8.3), netgen, klayout, xschem, openvaf (the OTA's Verilog-A view), iverilog and
vvp (adc8's sequencer), python3.11, make, patch, git and **signoff**, the sign-off command of
this machine (`signoff help`); PDK_ROOT names the folder holding sky130A (the device models,
Magic's technology and netgen's setup). .ci/run fails naming any of them that is missing, and
installs make, patch and git from Debian packages when absent. Only a
last line `SIGNOFF PASS` from `signoff run` is signed off; SIGNOFF OPEN means every open
item is on signoff/pending, and is not a sign-off.

    make          # the main job: venvs, sizing, netlist and layout from source, proof,
                  # signoff run, make beyond and datasheet
    make check    # the test command: pytest, sizing, netlist and layout from source,
                  # make check-tables, make check-layout, make proof, make mc,
                  # make study, make study-integrator, make beyond,
                  # make sizer-study-short, signoff run signoff/NAME.toml for each block (its time printed),
                  # and signoff/pending printed

Times (bash .ci/run on a clean clone of commit 9d40964 with an empty HOME, under `taskset -c 0,1`,
four other jobs on the machine's other cores): 2606 s in all, make check 2568 s of it. Its steps:
venvs 38 s, sizing 62 s (ota 35, comparator 19, integrator 4, adc8 4), pytest 395 s (1168 tests),
check-tables 11 s, proof 119 s (ota 10, comparator 20, integrator 18, adc8 71), mc 142 s, study
227 s, study-integrator 7 s, beyond 51 s, sizer-study-short 31 s, views 146 s, signoff runs 1365 s
(ota 546, comparator 411, integrator 30, adc8 378); netlist, layout, lef, check-layout, cosim and
pending the rest. The project CI of the previous landing (the same commit) reported 1781 s.
`make` alone on a clean clone of commit 4677537 (PY and PYHDL given, so no venv build), `taskset -c 0,1`
with other jobs on the other cores: 2339 s, its four signoff runs 496, 420, 29 and 392 s.

`make` builds the virtual environments .venv and .venv-hdl from the exact pins in
requirements.txt and netlist/requirements.txt, unless they are given as `PY=` and `PYHDL=`
(CI builds them once outside the tree, .ci/run). bowgm runs as `python -m bowgm` from this
folder and is never installed.

Other targets, each over every block of BLOCKS: `make netlist` (build/NAME/NAME.spice, from
netlist/build.py), `make layout` (build/NAME/NAME.gds, from layout/NAME.py through Magic),
`make signoff` (one `signoff run` a configuration; `make signoff-NAME` for one), `make pending`,
`make size` (the sizer: designs/NAME/spec.toml and the tables in, designs/NAME/NAME.sizing.json
out; CI always sizes into build/ and signoff holds the committed copy equal to it), `make proof`
(the sizer's predictions against ngspice at every corner, doc/reports/proof-NAME.md; `make
proof-NAME` for one block), `make datasheet` (doc/NAME-datasheet.md and its plots, from the
last `make signoff` run; part of `make`; `make datasheet-NAME` for one block; the integrator's
has its ramp at each corner and its slope against adc8's window; adc8's its transfer, INL and DNL at each corner from the signoff run's linearity runs, conversion time, energy and Walden's figure with ENOB estimated from INL and DNL). The OTA's own: `make mc` (300 mismatch samples of the
offset on the extracted layout against Pelgrom's estimate, doc/reports/mc-ota.md; part of
`make check`). Shared: `make char` (device tables in tables/ and doc/reports/devices.md, from
ngspice runs at the corners of every locked signoff/*.limits.toml and at the lengths that the
[search] sections of every designs/*/spec.toml list, each block's search reading only its own;
11 to 13 s under `taskset -c 0,1`) and `make check-tables` (regenerates the tables in build/tables,
compares them with the committed ones, and runs a second simulation: every column the sizer
reads, by .op and .ac decks of their own at tt, L = 1 um and ss_hot, L = 2 um, and a resistor
and a MIM outside the passives' fit; 12 to 15 s under `taskset -c 0,1`; part of `make check`).
`make views` writes the OTA's build/views/ota.sym (xschem) and ota.va (Verilog-A, fitted to the extracted tt figures, compiled to ota.osdi by openvaf); views/ holds equal copies (signoff's [[rebuilt]]).
`make study`: the OTA's benches loop, step, enable and supply on the extracted layout at the study
corners of designs/ota/spec.toml (ss 1.62 V -40 C and ff 1.62 V 125 C, outside the specification),
after a tt run that must reproduce signoff's figures; doc/reports/study-ota.md, which judges
nothing; part of `make check`.
`make study-integrator`: the integrator's OTA at the ramp's start, vstart = 0.68 V (the tail M7's
headroom Vds - Vdsat and the open-loop gain at each corner), and the slope at ff, 1.98 V, 125 C,
on the integrator's schematic (benches/integrator/headroom.sp, ota_gain.sp and ramp.sp through
bowgm/study_integrator.py), after two second computations that hold its corner header to
signoff's; doc/reports/study-integrator.md, which judges nothing; part of `make check`.
`make beyond`: the OTA outside the specification's conditions, figures only, through `signoff sim --at` on the extracted layout (phase margin at 1, 2 and 3 pF and CMRR at vlo and vhi at each corner, power-down current at ff 1.98 V 125 C), doc/reports/beyond-ota.md, which the datasheet includes; part of `make` and `make check`.
`make crossings` (`make crossings-NAME` for one block), **not run by CI**: every row of a block's specification without mismatch samples, judged by `signoff sim` on the extracted layout at the crossings of process, supply, temperature and passives in signoff/crossings/NAME.toml, the corners that the specification's ranges allow but its three corners do not name (one corner at a time, on CROSSINGS_JOBS cores, default 2). The words met and missed are signoff's. A miss must stand on signoff/pending as crossings:NAME:ROW:CORNER, and a listed row that holds fails the target. Each block's report is doc/reports/crossings-NAME.md.
The reports of make proof, mc, study and beyond, and the datasheet, name their run: a line with the command and the commit of the tree it ran from, and the uncommitted changes it held (bowgm/stamp.py; the flow's own reports in doc/ are not counted as changes). `make signoff` stamps each run the same way (build/signoff/NAME/stamp.json), and `make datasheet` takes the signoff run's commit from there and fails on a row without a figure at one of the limits file's corners.
`make check-layout`: layout/check.py's own checks on the build/NAME/NAME.gds of each block with an input pair of its own (the OTA and the comparator; the integrator's OTA and adc8's integrator and comparator are those blocks' own layouts as subcells) (pair guard ring closed, the pair's centroids, end dummies, vss and vdd traced through metal only; the pair's labels from designs/NAME/block.toml); `make check-layout-NAME` for one; part of `make check`.
`make lef`: build/lef/NAME.lef by Magic's `lef write`; lef/NAME.lef is its committed copy, which signoff holds equal.
`make sizer-study`: the sizer on the thirteen OTA specifications of tests/cases/specs/ (two of them no OTA of this
form can meet); each design it gives is netlisted and run through `signoff sim` on the schematic at the case's three
corners (loop, step, supply, enable); doc/reports/sizer-study.md; fails on a run without a figure, on a miss not on
signoff/pending and on a listed row that now holds; 178 to 206 s under `taskset -c 0,1` (four runs). Not part of `make check`.
`make cosim`: adc8's sequencer and counter (rtl/adc8_seq.v, and rtl/adc8_seq2.v with two of them in one top) compiled by Icarus into build/cosim/ for ngspice's d_cosim; benches/adc8/README.md describes the count, the smoke deck and the linearity post script.
`make sizer-study-short`: two of those cases (fast-1pf-20mhz, pm65-2pf-5mhz) at tt only, report in build/sizer-study/;
26 s under `taskset -c 0,1`; part of `make check`, which leaves out the whole study (thirteen cases, three corners) for its time.
`make adc8-histogram` and `make adc8-mc`: adc8's longer sweeps at tt on the extracted layout, **not run by CI** (`make check`
leaves both out for their time, architecture 12.6); each writes a report in doc/reports/ with its command, commit, count and
time, and runs ADC8_JOBS (default 2) simulations at once. `make adc8-histogram`: ADC8_POINTS = 1024 inputs spread evenly over
vlo to vhi, each converted by a cell of its own, eight cells a transient (benches/adc8/histogram.sp, bowgm/adc8_histogram.py):
the codes hit, the histogram's DNL, and INL and DNL from the transitions between neighbouring inputs, printed beside the
inl and dnl rows' limits with no verdict (judging the rows is signoff's); doc/reports/histogram-adc8.md; 128 transients x 34.1 s on average (18 to 61 s, mostly longer for higher inputs), 2197 s under
`taskset -c 4,5` on commit 4677537. `make adc8-mc`: the convert bench over ADC8_MC_SAMPLES = 300 fixed-seed mismatch samples
through `signoff sim --samples` (bowgm/adc8_mc.py): the code of the middle of the span; doc/reports/mc-adc8.md; 301 runs
(300 samples and the tt run) x 13.9 s, 2097 s under `taskset -c 6,7` on commit 4677537 (`make adc8-mc ADC8_MC_SAMPLES=20`
is a short form, which its report says it is).

## Layout of the repository

| path | what it holds |
|---|---|
| designs/NAME/block.toml | the block: cell, pins in port order with their kinds, signoff configuration, the proof's figures and tolerances, the pair's labels for the layout check, subcells |
| designs/NAME/spec.toml | the sizer's input: design margins and choices (limits come from the specification) |
| designs/NAME/topology.toml | devices and instances with their nets, read by the schematic generator and the layout |
| designs/NAME/NAME.sizing.json | the sizing file (generated by `make size`; single source of device sizes); designs/ota/ also holds the hand arithmetic |
| netlist/build.py | Hdl21 schematic generator of every block (its own venv, .venv-hdl) |
| layout/devices.py, layout/NAME.py | device drawing with Magic's sky130 generators, once; each block's floorplan (layout/twostage.py: the two-stage placement the OTA's floorplan uses, Rz and Cc optional; layout/integrator.py places build/ota/ota.mag as a subcell, read by layout/subcell.py; layout/adc8.py places the integrator's and the comparator's) |
| layout/check.py | own layout checks of a block's GDS (KLayout) |
| benches/NAME/*.sp | ngspice decks of a block, one per bench; benches/NAME/README.md lists what each prints |
| signoff/ | NAME.toml (sign-off configuration), NAME.limits.toml (locked specifications), pending, crossings/NAME.toml (the crossings, make crossings) |
| bowgm/ | Python package: block files (designs.py), sizer (size.py, blocks/NAME.py), sizing-file reader, bench runner, agreement checks, own ngspice runs and device characterisation |
| rtl/ | adc8's sequencer and counter in Verilog and their Icarus testbenches |
| tables/ | device and passive tables per corner (generated by `make char`) |
| tests/ | pytest; cases/ (inputs the project writes), fixtures/ (files from elsewhere: printed output of `signoff sim` runs), faults/ (deliberate test bugs as patches, applied to copies) |
| doc/ | design_review.rst (the design reviews' findings and what covers each), NAME-datasheet.md, img/ (the datasheets' plots), reports/ (proof, mc, study, beyond, sizer study, device tables, equations) |
| views/, lef/ | committed views (xschem symbols, the OTA's Verilog-A model) and LEF, each equal to its rebuilt copy |
| .ci/run | the CI script: installs what it uses, builds the venvs, runs `make check`, prints signoff/pending |

Standalone bench runs go through signoff, which supplies corners, models and netlists:
`signoff sim signoff/ota.toml loop --schematic --corner tt`.
