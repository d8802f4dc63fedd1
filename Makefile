# bowgm flow (architecture 3 and 4). `make` builds the OTA from source and signs it off;
# `make check` is the test command. Virtual environments are made here unless given as
# PY= and PYHDL= (CI builds them once, outside the tree: design review DR-12).
PY ?= .venv/bin/python
PYHDL ?= .venv-hdl/bin/python
PYTHON311 ?= python3.11
MAGIC ?= magic
B := build/ota

.PHONY: all check venvs netlist layout views signoff pending pytest clean char check-tables equations-report \
	size proof mc study beyond datasheet check-layout lef sizer-study sizer-study-short cosim
.DELETE_ON_ERROR:

all: venvs netlist layout proof signoff beyond datasheet

# The sizer always sizes into build/ (design review DR-6); both generators read that file, and
# signoff's [[rebuilt]] holds the committed designs/ota/ota.sizing.json equal to it.
SIZER_IN := specs/ota.toml signoff/ota.limits.toml signoff/integrator.limits.toml $(wildcard tables/*.csv) \
	bowgm/size.py bowgm/twostage.py bowgm/tables.py bowgm/kit.py $(wildcard bowgm/blocks/*.py) $(wildcard bowgm/equations/*.py)
$(B)/ota.sizing.json: $(SIZER_IN)
	@t=$$(date +%s); $(PY) -m bowgm size ota --out $@; s=$$?; \
	  echo "make: size took $$(( $$(date +%s) - t )) s"; exit $$s

# make size writes the committed copy (commit it with the change that moved it).
size:
	$(PY) -m bowgm size ota --out designs/ota/ota.sizing.json

# The proof (architecture 5.3): predictions from the equations and the committed sizes against
# signoff sim on the schematic; fails on a miss not listed in signoff/pending.
proof:
	@t=$$(date +%s); $(PY) -m bowgm proof; s=$$?; \
	  echo "make: proof took $$(( $$(date +%s) - t )) s"; exit $$s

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

netlist: $(B)/ota.spice
$(B)/ota.spice: $(B)/ota.sizing.json netlist/ota.py bowgm/sizing.py
	$(PYHDL) netlist/ota.py $< $@

layout: $(B)/ota.gds
# The layout reads its connections from netlist/ota.py (MOS_NETS, RES_NETS, CAP_NETS).
$(B)/ota.gds: $(B)/ota.sizing.json $(wildcard layout/*.py) netlist/ota.py bowgm/sizing.py
	$(PY) layout/ota.py $< $(B)

# Own layout checks (architecture 5.6, design review case R2-1): KLayout Python on the GDS;
# a line per check, 'MISS ...' for each miss, and a non-zero exit on any.
check-layout: $(B)/ota.gds
	$(PY) layout/check.py $(B)/ota.gds

# LEF view (architecture 5.8): Magic's lef write of the layout; lef/ota.lef is the committed
# copy, which signoff's [[rebuilt]] holds equal to this one.
lef: build/lef/ota.lef
build/lef/ota.lef: $(B)/ota.gds layout/lef.tcl
	mkdir -p build/lef
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl \
	  > build/lef/lef.log 2>&1 || { cat build/lef/lef.log; exit 1; }

# Views (architecture 5.8): the xschem symbol from the port list of the schematic, and the
# Verilog-A model fitted to the tt figures of the extracted layout (signoff sim) and compiled
# by openvaf. signoff's [[rebuilt]] holds the committed views/ota.sym and views/ota.va equal
# to these; after a change, `make views` and copy build/views/ota.sym and ota.va to views/.
views: build/views/ota.osdi
build/views/ota.osdi: $(B)/ota.spice $(B)/ota.gds bowgm/views.py bowgm/sim.py bowgm/spice.py \
		$(wildcard benches/*.sp) signoff/ota.toml signoff/ota.limits.toml
	@t=$$(date +%s); $(PY) -m bowgm views build/views; s=$$?; \
	  echo "make: views took $$(( $$(date +%s) - t )) s"; exit $$s

# The run is stamped with its commit (bowgm/stamp.py): the tree before the run into
# build/signoff/ota.start.json, then, after it, that stamp with the tree at the end and the
# sha256 of report.json into build/signoff/ota/stamp.json, which the datasheet reads.
signoff: netlist layout views lef
	@$(PY) -m bowgm stamp begin build/signoff/ota.start.json "signoff run signoff/ota.toml" || exit 1; \
	  t=$$(date +%s); signoff run signoff/ota.toml; s=$$?; \
	  echo "make: signoff run took $$(( $$(date +%s) - t )) s"; \
	  $(PY) -m bowgm stamp seal build/signoff/ota.start.json build/signoff/ota || s=1; exit $$s

# Device tables (architecture 5.1): make char writes tables/ and doc/reports/devices.md, at the
# lengths of the [search] sections of the spec files (bowgm/char.py, LENGTH_SPECS); make
# check-tables regenerates them in build/tables, compares, and runs the second simulation.
char:
	$(PY) -m bowgm char

check-tables:
	@t=$$(date +%s); $(PY) -m bowgm check-tables; s=$$?; \
	  echo "make: check-tables took $$(( $$(date +%s) - t )) s"; exit $$s

# doc/reports/equations.md, written from the docstrings of bowgm/equations/ (a test holds it current).
equations-report:
	$(PY) -m bowgm.equations.report doc/reports/equations.md

# make mc: 300 mismatch samples of the offset on the extracted layout against Pelgrom's estimate.
mc: netlist layout
	@t=$$(date +%s); $(PY) -m bowgm mc; s=$$?; \
	  echo "make: mc took $$(( $$(date +%s) - t )) s"; exit $$s

# make study: the benches loop, step, enable and supply on the extracted layout at the study
# corners of specs/ota.toml (ss_cold, ff_hot), after a tt run that must reproduce signoff's
# figures; writes doc/reports/study-ota.md and judges nothing against the specification.
study: netlist layout
	@t=$$(date +%s); $(PY) -m bowgm study; s=$$?; \
	  echo "make: study took $$(( $$(date +%s) - t )) s"; exit $$s

# make beyond: the OTA outside the specification's conditions, figures only (PM at 1, 2 and 3 pF,
# CMRR at vlo and vhi, ipd at ff 1.98 V 125 C), from signoff sim --at on the extracted layout;
# writes doc/reports/beyond-ota.md, which the datasheet includes.
beyond: netlist layout
	@t=$$(date +%s); $(PY) -m bowgm beyond; s=$$?; \
	  echo "make: beyond took $$(( $$(date +%s) - t )) s"; exit $$s

# The datasheet (architecture 5.8): doc/ota-datasheet.md and doc/img/*.png from the last
# signoff run made by make signoff (its stamp names the commit) and make beyond's report;
# commit them with the run that made them.
datasheet:
	$(PY) -m bowgm datasheet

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

pytest: netlist
	@t=$$(date +%s); PYHDL=$(PYHDL) $(PY) -m pytest -q tests; s=$$?; \
	  echo "make: pytest took $$(( $$(date +%s) - t )) s"; exit $$s

check: venvs netlist layout pytest check-tables check-layout proof mc study beyond signoff pending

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
