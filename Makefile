# ==============================================================================
# Makefile   bowgm flow: build, check and sign off
# ==============================================================================
# bowgm flow (architecture 3, 4 and 12.5). `make` builds every block of BLOCKS from source and
# signs it off; `make check` is the test command. Virtual environments are made here unless
# given as PY= and PYHDL= (CI builds them once, outside the tree: design review DR-12).
PY ?= .venv/bin/python
PYHDL ?= .venv-hdl/bin/python
PYTHON311 ?= python3.11
MAGIC ?= magic

# The blocks built so far (architecture 12.5); each issue appends its own. A block's files are
# designs/NAME/ (block.toml, spec.toml, topology.toml, NAME.sizing.json), layout/NAME.py and its
# configuration signoff/NAME.toml: a block of BLOCKS without one of them is an error, not a skip.
BLOCKS := ota comparator integrator adc8
BLOCK_FILES = signoff/$(1).toml designs/$(1)/block.toml designs/$(1)/spec.toml designs/$(1)/topology.toml \
	designs/$(1)/$(1).sizing.json layout/$(1).py
$(foreach b,$(BLOCKS),$(foreach f,$(call BLOCK_FILES,$(b)),$(if $(wildcard $(f)),,$(error block $(b) of BLOCKS has no $(f)))))
# Each block's views, made before its signoff run (the OTA's: make views).
VIEWS_ota := build/views/ota.osdi
VIEWS_comparator := build/views/comparator.sym
VIEWS_integrator := build/views/integrator.sym
# adc8's convert and range benches run its sequencer (build/cosim/adc8_seq2, make cosim) through
# d_cosim; signoff links the file into each run's folder.
VIEWS_adc8 := build/cosim/adc8_seq2 build/views/adc8.sym
# What a block's proof needs beyond its schematic: adc8's convert bench runs the sequencer.
PROOF_NEEDS_adc8 := build/cosim/adc8_seq2
# The blocks with an input pair of their own, which the own layout checks take (check-layout).
# The integrator and adc8 have none: the OTA inside the integrator and the comparator inside
# adc8 are their own layouts, checked as theirs.
PAIRED := ota comparator

.PHONY: all check venvs netlist layout views signoff pending pytest clean char check-tables equations-report \
	size proof mc study study-integrator beyond crossings datasheet check-layout lef sizer-study sizer-study-short cosim \
	adc8-histogram adc8-mc
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venvs netlist layout proof signoff beyond datasheet

# Pattern rules over build/NAME/: the stem of build/ota/ota.spice is ota/ota, and NAME is its
# last part, $(notdir $*). The sizer always sizes into build/ (design review DR-6); both
# generators read that file, and signoff's [[rebuilt]] holds the committed
# designs/NAME/NAME.sizing.json equal to it.
NAME = $(notdir $*)
# Each block's build/NAME/NAME.sizing.json stays after the chain that made it: signoff holds it
# equal to the committed copy ([[rebuilt]]).
SIZINGS := $(foreach b,$(BLOCKS),build/$(b)/$(b).sizing.json)
.NOTINTERMEDIATE: $(SIZINGS)
SIZER_IN := $(wildcard signoff/*.limits.toml) $(wildcard designs/*/*.sizing.json) $(wildcard tables/*.csv) bowgm/size.py bowgm/twostage.py \
	bowgm/tables.py bowgm/kit.py $(wildcard bowgm/blocks/*.py) $(wildcard bowgm/equations/*.py)
build/%.sizing.json: designs/$$(notdir $$*)/spec.toml signoff/$$(notdir $$*).limits.toml $(SIZER_IN)
	@t=$$(date +%s); $(PY) -m bowgm size $(NAME) --out $@; s=$$?; \
	  echo "make: size $(NAME) took $$(( $$(date +%s) - t )) s"; exit $$s

build/%.spice: build/%.sizing.json designs/$$(notdir $$*)/block.toml designs/$$(notdir $$*)/topology.toml \
		netlist/build.py bowgm/sizing.py bowgm/designs.py
	$(PYHDL) netlist/build.py $(NAME) $< $@

# The layout reads its connections from designs/NAME/topology.toml; layout/NAME.py is the
# block's floorplan, layout/devices.py draws the devices.
build/%.gds: build/%.sizing.json designs/$$(notdir $$*)/block.toml designs/$$(notdir $$*)/topology.toml \
		$(wildcard layout/*.py) bowgm/sizing.py bowgm/designs.py
	$(PY) layout/$(NAME).py $< $(@D)

# The integrator places the OTA's layout, as the OTA's generator left it in build/ota/, as a
# subcell (layout/integrator.py); adc8 places the integrator's and the comparator's
# (layout/adc8.py).
build/integrator/integrator.gds: build/ota/ota.gds
build/adc8/adc8.gds: build/integrator/integrator.gds build/comparator/comparator.gds

# LEF view (architecture 5.8): Magic's lef write of the layout; lef/NAME.lef is the committed
# copy, which signoff's [[rebuilt]] holds equal to this one.
build/lef/%.lef: build/$$*/$$*.gds layout/lef.tcl
	mkdir -p build/lef
	BLOCK=$* $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl \
	  > build/lef/$*.log 2>&1 || { cat build/lef/$*.log; exit 1; }

netlist: $(foreach b,$(BLOCKS),build/$(b)/$(b).spice)
layout: $(foreach b,$(BLOCKS),build/$(b)/$(b).gds)
lef: $(foreach b,$(BLOCKS),build/lef/$(b).lef)

# make size writes the committed copies (commit each with the change that moved it).
size:
	@for b in $(BLOCKS); do $(PY) -m bowgm size $$b --out designs/$$b/$$b.sizing.json || exit 1; done

# The proof (architecture 5.3): predictions from the equations and the committed sizes against
# signoff sim on the schematic (build/NAME/NAME.spice: make netlist first); fails on a miss not
# listed in signoff/pending. make proof-NAME proves one block.
proof: $(foreach b,$(BLOCKS),proof-$(b))
proof-%: $$(PROOF_NEEDS_$$*)
	@t=$$(date +%s); $(PY) -m bowgm proof $*; s=$$?; \
	  echo "make: proof $* took $$(( $$(date +%s) - t )) s"; exit $$s

# The sizer study (bowgm/sizer_study.py): the sizer on the OTA specifications of
# tests/cases/specs/; each sizing netlisted and run through signoff sim on the schematic at the
# case's three corners (loop, step, supply, enable); doc/reports/sizer-study.md. Fails on a
# run without a figure, on a miss not on signoff/pending and on a listed row that holds.
# sizer-study-short: two cases at tt (bowgm.sizer_study.SHORT), report in build/sizer-study/.
sizer-study:
	@t=$$(date +%s); PYHDL=$(PYHDL) $(PY) -m bowgm sizer-study; s=$$?; \
	  echo "make: sizer-study took $$(( $$(date +%s) - t )) s"; exit $$s

sizer-study-short:
	@t=$$(date +%s); PYHDL=$(PYHDL) $(PY) -m bowgm sizer-study --short; s=$$?; \
	  echo "make: sizer-study-short took $$(( $$(date +%s) - t )) s"; exit $$s

# Own layout checks (architecture 5.6, design review case R2-1): KLayout Python on each block's
# GDS, the input pair's labels from designs/NAME/block.toml; a line per check, 'MISS ...' for
# each miss, and a non-zero exit on any. make check-layout-NAME checks one block.
check-layout: $(foreach b,$(filter $(PAIRED),$(BLOCKS)),check-layout-$(b))
check-layout-%: build/$$*/$$*.gds
	$(PY) layout/check.py $* $<

# Views of the OTA (architecture 5.8): the xschem symbol from the port list of the schematic,
# and the Verilog-A model fitted to the tt figures of the extracted layout (signoff sim) and
# compiled by openvaf. signoff's [[rebuilt]] holds the committed views/ota.sym and views/ota.va
# equal to these; after a change, `make views` and copy build/views/ota.sym and ota.va to views/.
views: build/views/ota.osdi $(foreach b,$(filter-out ota,$(BLOCKS)),build/views/$(b).sym)
# The other blocks' views: their xschem symbols, from their schematics' port lines and the
# pins' kinds in block.toml (the OTA's comes with its model, above).
build/views/%.sym: build/$$*/$$*.spice bowgm/views.py designs/$$*/block.toml
	$(PY) -m bowgm views $* build/views
build/views/ota.osdi: build/ota/ota.spice build/ota/ota.gds bowgm/views.py bowgm/sim.py bowgm/spice.py \
		$(wildcard benches/ota/*.sp) signoff/ota.toml signoff/ota.limits.toml designs/ota/block.toml
	@t=$$(date +%s); $(PY) -m bowgm views build/views; s=$$?; \
	  echo "make: views took $$(( $$(date +%s) - t )) s"; exit $$s

# One `signoff run` a configuration, each with its time printed (make signoff-NAME runs one).
# The run is stamped with its commit (bowgm/stamp.py): the tree before the run into
# build/signoff/NAME.start.json, then, after it, that stamp with the tree at the end and the
# sha256 of report.json into build/signoff/NAME/stamp.json, which the datasheet reads.
signoff: $(foreach b,$(BLOCKS),signoff-$(b))
signoff-%: build/$$*/$$*.sizing.json build/$$*/$$*.spice build/$$*/$$*.gds build/lef/$$*.lef $$(VIEWS_$$*)
	@$(PY) -m bowgm stamp begin build/signoff/$*.start.json "signoff run signoff/$*.toml" || exit 1; \
	  t=$$(date +%s); signoff run signoff/$*.toml; s=$$?; \
	  echo "make: signoff run signoff/$*.toml took $$(( $$(date +%s) - t )) s"; \
	  $(PY) -m bowgm stamp seal build/signoff/$*.start.json build/signoff/$* || s=1; exit $$s

# Device tables (architecture 5.1 and 12.5): make char writes tables/ and doc/reports/devices.md,
# at the corners of every signoff/*.limits.toml and the lengths of the [search] sections of
# every designs/*/spec.toml (bowgm/char.py); make check-tables regenerates them in
# build/tables, compares, and runs the second simulation.
char:
	$(PY) -m bowgm char

check-tables:
	@t=$$(date +%s); $(PY) -m bowgm check-tables; s=$$?; \
	  echo "make: check-tables took $$(( $$(date +%s) - t )) s"; exit $$s

# doc/reports/equations.md, written from the docstrings of bowgm/equations/ (a test holds it current).
equations-report:
	$(PY) -m bowgm.equations.report doc/reports/equations.md

# make mc: 300 mismatch samples of the OTA's offset on the extracted layout against Pelgrom's estimate.
mc: build/ota/ota.spice build/ota/ota.gds
	@t=$$(date +%s); $(PY) -m bowgm mc; s=$$?; \
	  echo "make: mc took $$(( $$(date +%s) - t )) s"; exit $$s

# adc8's longer sweeps at tt (architecture 12.4 and 12.6), not part of make check: each writes a
# report in doc/reports/ with its count and time. ADC8_JOBS runs at once (run the target under
# taskset to hold it to as many cores).
# make adc8-histogram: ADC8_POINTS inputs spread evenly over the span, each converted by a cell
# of its own on the extracted layout, eight cells a transient (benches/adc8/histogram.sp,
# bowgm/adc8_histogram.py): codes hit, the histogram's DNL, and INL and DNL from the transitions
# between neighbouring inputs beside the rows' limits (no verdict); doc/reports/histogram-adc8.md.
# make adc8-mc: the convert bench over ADC8_MC_SAMPLES fixed-seed mismatch samples through
# signoff sim on the extracted layout (bowgm/adc8_mc.py): the code of the middle of the span;
# doc/reports/mc-adc8.md.
ADC8_JOBS ?= 2
ADC8_POINTS ?= 1024
ADC8_MC_SAMPLES ?= 300
adc8-histogram: build/adc8/adc8.gds
	@t=$$(date +%s); $(PY) -m bowgm adc8-histogram --points $(ADC8_POINTS) --jobs $(ADC8_JOBS); s=$$?; \
	  echo "make: adc8-histogram took $$(( $$(date +%s) - t )) s"; exit $$s

adc8-mc: build/adc8/adc8.spice build/adc8/adc8.gds build/lef/adc8.lef $(VIEWS_adc8)
	@t=$$(date +%s); $(PY) -m bowgm adc8-mc --samples $(ADC8_MC_SAMPLES) --jobs $(ADC8_JOBS); s=$$?; \
	  echo "make: adc8-mc took $$(( $$(date +%s) - t )) s"; exit $$s

# ---- crossings (outside CI) ---------------------------------------------------
# Every row without mismatch samples, judged by signoff sim at the corners of
# signoff/crossings/NAME.toml that the specification does not name; a miss must stand on
# signoff/pending as crossings:NAME:ROW:CORNER. Writes doc/reports/crossings-NAME.md. One
# signoff sim at a time, on CROSSINGS_JOBS cores.
CROSSINGS_JOBS ?= 2
CROSSED := $(basename $(notdir $(wildcard signoff/crossings/*.toml)))
crossings: $(foreach b,$(CROSSED),crossings-$(b))
crossings-%: build/$$*/$$*.spice build/$$*/$$*.gds $$(VIEWS_$$*)
	@t=$$(date +%s); $(PY) -m bowgm crossings $* --jobs $(CROSSINGS_JOBS); s=$$?; \
	  echo "make: crossings $* took $$(( $$(date +%s) - t )) s"; exit $$s

# make study: the OTA's benches loop, step, enable and supply on the extracted layout at the
# study corners of designs/ota/spec.toml (ss_cold, ff_hot), after a tt run that must reproduce
# signoff's figures; writes doc/reports/study-ota.md and judges nothing against the specification.
study: build/ota/ota.spice build/ota/ota.gds
	@t=$$(date +%s); $(PY) -m bowgm study; s=$$?; \
	  echo "make: study took $$(( $$(date +%s) - t )) s"; exit $$s

# make study-integrator: the integrator's OTA at the ramp's start, vstart = 0.68 V (the tail M7's
# headroom Vds - Vdsat and the open-loop gain per corner), and the slope at ff, 1.98 V, 125 C, on
# the integrator's schematic (bowgm/study_integrator.py, benches/integrator/headroom.sp and
# ota_gain.sp); writes doc/reports/study-integrator.md and judges nothing.
study-integrator: build/integrator/integrator.spice build/ota/ota.spice
	@t=$$(date +%s); $(PY) -m bowgm study-integrator; s=$$?; \
	  echo "make: study-integrator took $$(( $$(date +%s) - t )) s"; exit $$s

# make beyond: the OTA outside the specification's conditions, figures only (PM at 1, 2 and 3 pF,
# CMRR at vlo and vhi, ipd at ff 1.98 V 125 C), from signoff sim --at on the extracted layout;
# writes doc/reports/beyond-ota.md, which the datasheet includes.
beyond: build/ota/ota.spice build/ota/ota.gds
	@t=$$(date +%s); $(PY) -m bowgm beyond; s=$$?; \
	  echo "make: beyond took $$(( $$(date +%s) - t )) s"; exit $$s

# The datasheets (architecture 5.8): doc/NAME-datasheet.md and its plots in doc/img/ from the
# last signoff run of the block made by make signoff (its stamp names the commit) and the
# reports that the [datasheet] table of designs/NAME/block.toml names (the OTA's: make beyond's;
# the comparator's: its proof's); commit them with the run that made them.
# make datasheet-NAME writes one block's (the integrator's: its ramp plot at each corner and
# the slope against adc8's window; adc8's: the transfer, INL and DNL of each corner from the
# signoff run's own linearity runs, the conversion time, energy and Walden's figure, and no
# plot run of its own).
datasheet:
	@for b in $(BLOCKS); do $(PY) -m bowgm datasheet $$b || exit 1; done
datasheet-%:
	@t=$$(date +%s); $(PY) -m bowgm datasheet $*; s=$$?; \
	  echo "make: datasheet $* took $$(( $$(date +%s) - t )) s"; exit $$s

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# adc8's sequencer and counter (rtl/), compiled by Icarus for ngspice's d_cosim (the ivlng
# bridge): decks name $ROOT/build/cosim/adc8_seq2, two sequencers in one top, since a deck holds
# one d_cosim instance (design review NR-4). tests/test_adc8_*.py compile their own copies.
cosim: build/cosim/adc8_seq build/cosim/adc8_seq2
build/cosim/adc8_seq: rtl/adc8_seq.v
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc8_seq -o $@ rtl/adc8_seq.v
build/cosim/adc8_seq2: rtl/adc8_seq2.v rtl/adc8_seq.v
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s adc8_seq2 -o $@ rtl/adc8_seq2.v rtl/adc8_seq.v

# tests/test_adc8_second.py runs adc8's benches through signoff sim on its schematic, with its
# sequencer (make cosim).
pytest: netlist build/cosim/adc8_seq2
	@t=$$(date +%s); PYHDL=$(PYHDL) $(PY) -m pytest -q tests; s=$$?; \
	  echo "make: pytest took $$(( $$(date +%s) - t )) s"; exit $$s

check: venvs netlist layout pytest check-tables check-layout proof mc study study-integrator beyond sizer-study-short signoff pending

# The venvs are built only when PY and PYHDL are the defaults.
venvs: $(if $(filter .venv/bin/python,$(PY)),.venv/done) $(if $(filter .venv-hdl/bin/python,$(PYHDL)),.venv-hdl/done)
.venv/done: requirements.txt
	rm -rf .venv && $(PYTHON311) -m venv .venv
	.venv/bin/pip install -q --no-deps -r requirements.txt
	touch $@
.venv-hdl/done: netlist/requirements.txt
	rm -rf .venv-hdl && $(PYTHON311) -m venv .venv-hdl
	.venv-hdl/bin/pip install -q --no-deps -r netlist/requirements.txt
	touch $@

clean:
	rm -rf build
