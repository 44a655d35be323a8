# UPCLAT build

KLAYOUT ?= klayout
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)/python$(if $(PYTHONPATH),:$(PYTHONPATH))

KIT_DRC := $(KLAYOUT_PATH)/tech/drc/run_drc.py
KIT_LVS := $(KLAYOUT_PATH)/tech/lvs/run_lvs.py

CELLS := upclat_buf_1 upclat_latch_1 upclat_and2_1 upclat_xor2_1 upclat_mux2_1 upclat_dff_1 upclat_div2_1 upclat_rx_1 upclat_tail_1 upclat_bias_1 upclat_spacer_1 upclat_endcap_tie upclat_endcap
MACRO_CELLS := upclat_clkdiv2 upclat_clkdiv4 upclat_clkdiv8
MACROS := $(wildcard layout/macros/*.lym)
TEMPLATE := layout/template.yaml

# Python environments: the package with its test tools in build/venv, and klayout-pex in build/kpex-venv
# Each takes the first interpreter on PATH that qualifies, unless one is named (BASE_PYTHON, KPEX_BASE_PYTHON).
PYTHON_CANDIDATES := python3 python3.14 python3.13 python3.12 python3.11
VENV := build/venv
VENV_STAMP := $(VENV)/upclat.installed
PYTHON ?= $(VENV)/bin/python
PYTHON_READY := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV_STAMP))
# The interpreters that an environment is made from come from PATH without the package environment, which a stale
# environment's rebuild removes first
VENV_BIN := $(abspath $(VENV)/bin)
BASE_PATH := $(subst $(VENV_BIN):,,$(PATH))
export PATH := $(if $(PYTHON_READY),$(VENV_BIN):)$(BASE_PATH)

# The kit's PyCell library writes its preprocessed modules under fixed names in the temporary folder and removes them
# after loading, so each KLayout run that make starts gets a folder of its own under build/tmp; parallel runs then
# cannot remove each other's modules, and the modules and their bytecode stay out of the folders that hold results.
OWN_TMP = mkdir -p $(CURDIR)/build/tmp/$(subst /,-,$@) && TMPDIR=$(CURDIR)/build/tmp/$(subst /,-,$@)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
CDLS := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/CmlSite.lef
KIT_LVS_DONE := $(CELLS:%=build/kit_lvs/%.ok)

.PHONY: all views update pictures kit-lvs template-drc test clean venv datasheets figures plots
.DELETE_ON_ERROR:
.SECONDARY:

all: views

views: $(NETLISTS) $(CDLS) $(GDS) $(LEFS) datasheets macros macro-benches macro-datasheets

# The package's own environment, with the system's site packages for KLayout's Python module
venv: $(PYTHON_READY)

$(VENV_STAMP): pyproject.toml tests/find_python.sh
	@base=$$(PATH="$(BASE_PATH)" sh tests/find_python.sh --least 3.11 --for "the upclat environment" --variable BASE_PYTHON \
		--module klayout.db --module yaml $(or $(BASE_PYTHON),$(PYTHON_CANDIDATES))) || exit 1; \
	echo "python environment: installing the upclat package and pytest with $$base into $(VENV)"; \
	rm -rf $(VENV); \
	{ $$base -m venv --system-site-packages $(VENV) && \
		$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'; } || \
		{ rm -rf $(VENV); echo "python environment: could not install the upclat package into $(VENV)"; exit 1; }
	@touch $@

# Copy the generated views that are committed
update: views lib
	cp $(CDLS) cdl/
	cp $(LEFS) lef/
	cp $(MACRO_CDLS) cdl/
	cp $(MACRO_LEFS) lef/
	cp build/lib/typ_1p20V_25C/upclat.lib lib/typ_1p20V_25C/
	cp build/lib/slow_1p08V_125C/upclat.lib lib/slow_1p08V_125C/
	$(MAKE) models
	cp $(CHAR_CELLS:%=build/verilog/%.v) verilog/

# Pictures of the layouts, full size under build/pictures and within 800 by 600 pixels for the datasheets
pictures: $(CELLS:%=build/pictures/%.png) $(CELLS:%=doc/cells/%.png) $(MACRO_CELLS:%=doc/cells/%.png)

build/pictures/%.png: build/gds/%.gds layout/picture.lym
	@mkdir -p $(@D)
	$(OWN_TMP) $(KLAYOUT) -zz -r layout/picture.lym -rd gds=$< -rd png=$@

doc/cells/%.png: build/gds/%.gds layout/picture.lym
	$(OWN_TMP) $(KLAYOUT) -zz -r layout/picture.lym -rd gds=$< -rd png=$@ -rd width=800 -rd height=600

# Datasheets, written from committed inputs only: the figures of one signoff run, the Liberty, LEF and CDL under
# lib/, lef/ and cdl/, and the list of open items; signoff's rebuilt check holds doc/cells/*.md equal to these.
# The committed pictures and plots are not prerequisites, so that a fresh GDS never redraws a committed picture;
# the generator fails when one is missing.
DATASHEET_INPUTS := doc/cells/figures.csv signoff/pending signoff/upclat.toml signoff/upclat.limits.toml \
	$(wildcard lib/*/upclat.lib) $(CELLS:%=lef/%.lef) $(CELLS:%=cdl/%.cdl) \
	python/upclat/datasheet.py python/upclat/netlist.py

datasheets: build/datasheets/.built

build/datasheets/.built: $(DATASHEET_INPUTS) | $(PYTHON_READY)
	$(PYTHON) -m upclat.datasheet pages --out build/datasheets
	@touch $@

# Copy the figures of a whole signoff run, and draw the waveform plots from its benches; name the run's commit and
# date, as in make figures plots RUN_COMMIT=0123abc RUN_DATE=2026-01-31
RUN ?= build/signoff/upclat
RUN_COMMIT ?=
RUN_DATE ?=

figures: | $(PYTHON_READY)
	$(PYTHON) -m upclat.datasheet figures --from-run $(RUN)/spec/values.csv --commit "$(RUN_COMMIT)" --date "$(RUN_DATE)"

plots: | $(PYTHON_READY)
	$(PYTHON) -m upclat.datasheet plots --run $(RUN) --commit "$(RUN_COMMIT)" --date "$(RUN_DATE)"

# The macros' pages, from the committed figures of one macro sign-off run, the stated rates and the leaves' figures for
# the kit's divider; make macro-figures macro-plots takes a macro run as make figures plots takes a leaf run
MACRO_RUN ?= build/signoff/upclat_macro
MACRO_FIGURES := doc/cells/macro_figures.csv
MACRO_DATASHEET := $(PYTHON) -m upclat.datasheet --config signoff/upclat_macro.toml --figures $(MACRO_FIGURES)

.PHONY: macro-datasheets macro-figures macro-plots

macro-datasheets: build/datasheets/.macros

build/datasheets/.macros: $(MACRO_FIGURES) doc/cells/figures.csv macro/rates.csv signoff/pending signoff/upclat_macro.toml \
		signoff/upclat_macro.limits.toml $(MACRO_CELLS:%=lef/%.lef) $(MACRO_CELLS:%=cdl/%.cdl) python/upclat/datasheet.py python/upclat/rates.py \
		| $(PYTHON_READY)
	$(MACRO_DATASHEET) pages --out build/datasheets
	@touch $@

macro-figures: | $(PYTHON_READY)
	$(MACRO_DATASHEET) figures --from-run $(MACRO_RUN)/spec/values.csv --commit "$(RUN_COMMIT)" --date "$(RUN_DATE)"

macro-plots: | $(PYTHON_READY)
	$(MACRO_DATASHEET) plots --run $(MACRO_RUN) --commit "$(RUN_COMMIT)" --date "$(RUN_DATE)"

# Netlists from the schematics
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh xschem/xschemrc
	sh xschem/netlist.sh $* build/netlist

build/cdl/%.cdl: xschem/%.sch xschem/%.sym xschem/netlist.sh xschem/xschemrc
	sh xschem/netlist.sh --cdl $* build/cdl

# Devices, arrangement and abstract
build/devices/%.oas: build/netlist/%.spice layout/pcells.py python/upclat/netlist.py python/upclat/generate.py | $(PYTHON_READY)
	@mkdir -p $(@D)
	$(OWN_TMP) $(PYTHON) -m upclat.generate $< $@

build/gds/%.gds: build/devices/%.oas layout/cells/%.lym $(MACROS) $(TEMPLATE)
	@mkdir -p $(@D)
	$(OWN_TMP) $(KLAYOUT) -n sg13g2 -zz -r layout/cells/$*.lym -rd devices=$< -rd output=$@ -rd template=$(TEMPLATE)

build/lef/CmlSite.lef: $(TEMPLATE) python/upclat/lef.py python/upclat/template.py | $(PYTHON_READY)
	@mkdir -p $(@D)
	$(PYTHON) -m upclat.lef --template $(TEMPLATE) --site $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl $(TEMPLATE) python/upclat/lef.py python/upclat/template.py | $(PYTHON_READY)
	@mkdir -p $(@D)
	$(PYTHON) -m upclat.lef --template $(TEMPLATE) --cdl build/cdl/$*.cdl $< $@

# Clock-divider macros: the schematics in macro/ and the tiler, which abuts the leaves' GDS by their committed LEF
MACRO_LEAVES := upclat_endcap_tie upclat_bias_1 upclat_rx_1 upclat_buf_1 upclat_div2_1 upclat_dff_1 upclat_endcap
MACRO_CDLS := $(MACRO_CELLS:%=build/cdl/%.cdl)
MACRO_GDS := $(MACRO_CELLS:%=build/gds/%.gds)
MACRO_LEFS := $(MACRO_CELLS:%=build/lef/%.lef)
MACRO_BENCH_LEAVES := $(patsubst %,build/extracted/%.spice,upclat_buf_1 upclat_bias_1)

.PHONY: macros

macros: $(MACRO_CDLS) $(MACRO_GDS) $(MACRO_LEFS)

# What the macro benches read besides the macros: the stated input rates, from the committed Liberty and bench
# figures (the benches read the committed copy, macro/rates.csv), and the extracted buffers that load each output
.PHONY: macro-benches

macro-benches: build/macro/rates.csv $(MACRO_BENCH_LEAVES)

build/macro/rates.csv: $(wildcard lib/*/upclat.lib) doc/cells/figures.csv macro/slices.yaml signoff/upclat.toml \
		signoff/upclat.limits.toml python/upclat/rates.py python/upclat/datasheet.py | $(PYTHON_READY)
	$(PYTHON) -m upclat.rates --out $@

build/cdl/upclat_clkdiv%.cdl: macro/upclat_clkdiv%.sch $(MACRO_LEAVES:%=xschem/%.sch) $(MACRO_LEAVES:%=xschem/%.sym) \
		xschem/netlist.sh xschem/xschemrc
	sh xschem/netlist.sh --cdl upclat_clkdiv$* build/cdl

build/gds/upclat_clkdiv%.gds build/lef/upclat_clkdiv%.lef build/macro/upclat_clkdiv%.md: macro/tiler.py macro/slices.yaml \
		build/cdl/upclat_clkdiv%.cdl $(MACRO_LEAVES:%=build/gds/%.gds) $(MACRO_LEAVES:%=lef/%.lef) $(TEMPLATE) \
		python/upclat/lef.py python/upclat/template.py | $(PYTHON_READY)
	$(PYTHON) macro/tiler.py upclat_clkdiv$*

# Shuttle checks, reported in build/shuttle/report.md. The kit's filler fills a copy of each macro, signoff's shuttle
# variant runs the kit's DRC with the density rules on the copies, and the kit's antenna deck runs on each macro.
.PHONY: shuttle

shuttle: macros | $(PYTHON_READY)
	$(OWN_TMP) $(PYTHON) macro/shuttle.py $(MACRO_CELLS) --signoff $(SIGNOFF) --klayout $(KLAYOUT)

# The macros' rail-current budget from the leaves' bench currents
.PHONY: macro-budget

macro-budget: build/macro/rails.md

build/macro/rails.md: $(MACRO_GDS) macro/rails.py | $(PYTHON_READY)
	@# A row that misses its limit makes signoff sim exit 1, but its currents still stand in values.csv.
	$(SIGNOFF) sim signoff/upclat.toml buf latch div2 rx --out build/macro/sim || \
		echo "macro budget: signoff sim ended with rows out of their limits; the currents come from its values.csv"
	$(PYTHON) macro/rails.py $(MACRO_GDS) --values build/macro/sim/spec/values.csv --output $@

# The kit's KLayout LVS on every cell
# A lone cell holds two separate VNW wells, and a spacer two VSUB strips with no tap between them; the row joins both.
# The kit's deck purges a circuit that holds no device, so a spacer or end cap can't match; such cells are listed misses
# (signoff/pending) and fail the build as soon as they pass, so that the list stays true.
KIT_LVS_MISSES := upclat_spacer_1 upclat_endcap_tie upclat_endcap

kit-lvs: $(KIT_LVS_DONE)

build/kit_lvs/%.ok: build/gds/%.gds build/cdl/%.cdl | $(PYTHON_READY)
	@mkdir -p build/kit_lvs/$*
	@rm -f $@
	$(OWN_TMP) $(PYTHON) $(KIT_LVS) --layout=$< --netlist=build/cdl/$*.cdl --topcell=$* --run_dir=build/kit_lvs/$* \
		--run_mode=deep --implicit_nets=VNW,VSUB > build/kit_lvs/$*.log 2>&1 || true
	@if grep -q "Congratulations! Netlists match" build/kit_lvs/$*.log; then \
		if echo " $(KIT_LVS_MISSES) " | grep -q " $* "; then \
			echo "kit LVS of $*: matches, so take it off KIT_LVS_MISSES and signoff/pending"; exit 1; fi; \
		echo "kit LVS of $*: netlists match" | tee $@; \
	elif echo " $(KIT_LVS_MISSES) " | grep -q " $* "; then \
		echo "kit LVS of $*: netlists do not match, a listed miss (signoff/pending)" | tee $@; \
	else \
		tail -20 build/kit_lvs/$*.log; echo "kit LVS of $*: netlists do not match, see build/kit_lvs/$*.log"; exit 1; \
	fi

# Second extraction with klayout-pex (2.5D engine), in its own environment (Python 3.12 or later)
# kpex runs its own copy of the kit's LVS deck, which it needs for the extraction, so the kit's deck itself
# must pass first (build/kit_lvs). A cell whose LVS can compare nothing, because it holds no device, is a
# listed miss and fails the build as soon as it compares devices.
KPEX_VERSION := 0.6.12
KPEX_VENV := build/kpex-venv
KPEX_STAMP := $(KPEX_VENV)/klayout-pex-$(KPEX_VERSION).installed
KPEX_MISSES := upclat_spacer_1 upclat_endcap_tie upclat_endcap

.PHONY: kpex kpex-venv

kpex: $(foreach cell,$(CELLS),build/kpex/$(cell).$(if $(filter $(cell),$(KPEX_MISSES)),miss,spice))

kpex-venv: $(KPEX_STAMP)

$(KPEX_STAMP): tests/find_python.sh
	@base=$$(PATH="$(BASE_PATH)" sh tests/find_python.sh --least 3.12 --for "klayout-pex $(KPEX_VERSION)" --variable KPEX_BASE_PYTHON \
		$(or $(KPEX_BASE_PYTHON),$(PYTHON_CANDIDATES))) || exit 1; \
	echo "kpex environment: installing klayout-pex $(KPEX_VERSION) with $$base into $(KPEX_VENV)"; \
	rm -rf $(KPEX_VENV); \
	{ $$base -m venv $(KPEX_VENV) && \
		$(KPEX_VENV)/bin/pip install -q --disable-pip-version-check klayout-pex==$(KPEX_VERSION); } || \
		{ rm -rf $(KPEX_VENV); echo "kpex environment: could not install klayout-pex $(KPEX_VERSION) into $(KPEX_VENV)"; exit 1; }
	@touch $@

build/kpex/%.spice: build/gds/%.gds build/cdl/%.cdl build/kit_lvs/%.ok $(KPEX_STAMP) python/upclat/kpex.py python/upclat/netlist.py
	@mkdir -p $(@D)
	$(OWN_TMP) KPEX_KLAYOUT_EXE=$(KLAYOUT) $(KPEX_VENV)/bin/python -m upclat.kpex $* --gds $< --cdl build/cdl/$*.cdl \
		--run-dir build/kpex/$* --output $@

build/kpex/%.miss: build/gds/%.gds build/cdl/%.cdl build/kit_lvs/%.ok $(KPEX_STAMP) python/upclat/kpex.py python/upclat/netlist.py
	@mkdir -p $(@D)
	$(OWN_TMP) KPEX_KLAYOUT_EXE=$(KLAYOUT) $(KPEX_VENV)/bin/python -m upclat.kpex $* --gds $< --cdl build/cdl/$*.cdl \
		--run-dir build/kpex/$* --output $@ --listed-miss

# The kit's DRC on template tiles (design review T1 and T2)
template-drc: build/template/tiles.gds
	$(OWN_TMP) tests/template_drc.sh build/template/tiles.gds build/template/drc

build/template/tiles.gds: tests/cases/template_tiles.lym $(MACROS) $(TEMPLATE)
	@mkdir -p $(@D)
	$(OWN_TMP) $(KLAYOUT) -n sg13g2 -zz -r tests/cases/template_tiles.lym -rd output=$@ -rd template=$(TEMPLATE)

# Routed block in OpenROAD, timed, and its rail-current budget from the benches' tail currents
OPENROAD ?= openroad
BLOCK_INPUTS := block/route.tcl block/stream_gds.py block/upclat_block.v lef/CmlSite.lef $(CELLS:%=lef/%.lef) $(GDS)

.PHONY: block block-budget

block: build/block/upclat_block.gds

build/block/upclat_block.gds: $(BLOCK_INPUTS) | $(PYTHON_READY)
	PYTHON=$(PYTHON) tests/stage.sh "routed block" $(OPENROAD) -exit -no_splash block/route.tcl

block-budget: build/block/rails.md

build/block/rails.md: build/block/upclat_block.gds block/rails.py | $(PYTHON_READY)
	@# A row that misses its limit makes signoff sim exit 1, but its currents still stand in values.csv.
	$(SIGNOFF) sim signoff/upclat.toml buf rx latch and2 xor2 mux2 tail div2 --out build/block/sim || \
		echo "block budget: signoff sim ended with rows out of their limits; the currents come from its values.csv"
	$(PYTHON) block/rails.py build/block/upclat_block.def $(CELLS:%=--lef lef/%.lef) \
		--values build/block/sim/spec/values.csv --output $@

# Liberty at each corner, characterised on the netlists that signoff extracts: timing of the buffer, the gates, the latch, the flip-flop and the divider,
# area and pins of the tail current cell and the bias mirror
CHAR_CELLS := upclat_buf_1 upclat_and2_1 upclat_xor2_1 upclat_mux2_1 upclat_latch_1 upclat_dff_1 upclat_div2_1 upclat_rx_1
CHAR_CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CHAR_CORNERS:%=build/lib/%/upclat.lib)
ANALOG_CELLS := upclat_tail_1 upclat_bias_1
CHAR_NETLISTS := $(CHAR_CELLS:%=build/extracted/%.spice) $(ANALOG_CELLS:%=build/extracted/%.spice)

.PHONY: lib models

lib: $(LIBS)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	$(SIGNOFF) extract signoff/upclat.toml $*

# Behavioural models with specify delays from the typical Liberty, committed under verilog/
build/verilog/.built: lib/typ_1p20V_25C/upclat.lib python/upclat/verilog.py python/upclat/liberty.py python/upclat/files.py | $(PYTHON_READY)
	$(PYTHON) -m upclat.verilog $< build/verilog --cells $(CHAR_CELLS)
	@touch $@

models: build/verilog/.built

$(LIBS) &: $(CHAR_NETLISTS) $(CHAR_CELLS:%=lef/%.lef) $(ANALOG_CELLS:%=lef/%.lef) $(ANALOG_CELLS:%=cdl/%.cdl) python/upclat/char.py python/upclat/liberty.py python/upclat/files.py \
		signoff/upclat.toml signoff/upclat.limits.toml | $(PYTHON_READY)
	$(PYTHON) -m upclat.char --jobs $(JOBS)

# Tests, the kit's checks and sign-off, each stage timed
# The test of the stated rates reads the macro run, so it runs after that run
MACRO_RUN_TEST := tests/test_rates.py::test_stated_rate_within_max_rate
test:
	tests/stage.sh "python environments" $(MAKE) venv kpex-venv
	tests/stage.sh "views" $(MAKE) -j$(JOBS) views
	tests/stage.sh "unit tests" $(PYTHON) -m pytest -q tests --deselect $(MACRO_RUN_TEST)
	tests/stage.sh "kit LVS" $(MAKE) -j$(JOBS) kit-lvs
	tests/stage.sh "second extraction (kpex)" $(MAKE) -j$(JOBS) kpex
	tests/stage.sh "template DRC" $(MAKE) template-drc
	tests/stage.sh "QA deck" $(MAKE) -j$(JOBS) qa
	tests/stage.sh "routed block" $(MAKE) block
	tests/stage.sh "characterisation" $(MAKE) lib models
	tests/stage.sh "slow-corner transient of the extracted buffer" $(SIGNOFF) sim signoff/upclat.toml buf --corner slow_1p08V_125C
	@echo "=== open items (signoff/pending)"
	@cat signoff/pending
	tests/stage.sh "signoff run" $(SIGNOFF) run signoff/upclat.toml
	tests/stage.sh "datasheet figures against the run" $(PYTHON) -m upclat.datasheet check --run build/signoff/upclat/spec/values.csv
	tests/stage.sh "spec on the second extraction" $(SIGNOFF) run signoff/upclat.toml -D variant=-kpex \
		-D extracted=build/kpex/{cell}.spice --only spec
	tests/stage.sh "signoff run, macros" $(SIGNOFF) run signoff/upclat_macro.toml
	tests/stage.sh "datasheet figures against the macro run" $(MACRO_DATASHEET) check --run build/signoff/upclat_macro/spec/values.csv
	tests/stage.sh "stated rates against the macro run" $(PYTHON) -m pytest -q $(MACRO_RUN_TEST)
	tests/stage.sh "shuttle" $(MAKE) shuttle

clean:
	rm -rf build

# Own QA deck on every leaf and on a row of every leaf between the end caps
# Each layout's run is kept in build/qa/NAME.log and never stops make, so one run reports every layout; qa then
# fails on any log that does not end in a pass.
QA_DECK := qa/upclat_qa.lydrc
QA_ROW := upclat_endcap_tie $(filter-out upclat_endcap_tie upclat_endcap,$(CELLS)) upclat_endcap
QA_LOGS := $(CELLS:%=build/qa/%.log) build/qa/upclat_qa_row.log

.PHONY: qa qa-row-list

qa: $(QA_LOGS)
	@sh qa/summary.sh $(QA_LOGS)

build/qa/%.log: build/gds/%.gds cdl/%.cdl $(QA_DECK) $(TEMPLATE)
	@mkdir -p $(@D)
	@$(OWN_TMP) $(KLAYOUT) -b -r $(QA_DECK) -rd gds=$< -rd cdl=cdl/$*.cdl -rd cell=$* -rd template=$(TEMPLATE) \
		-rd report=build/qa/$*.lyrdb > $@ 2>&1; tail -n 1 $@

# Keep the row's cell list in a file that changes only with the list, so that a changed list rebuilds the row
build/qa/row.cells: qa-row-list
	@mkdir -p $(@D)
	@echo "$(QA_ROW)" | cmp -s - $@ || echo "$(QA_ROW)" > $@

build/qa/upclat_qa_row.gds: build/qa/row.cells $(QA_ROW:%=build/gds/%.gds) qa/row.lym
	$(OWN_TMP) $(KLAYOUT) -b -r qa/row.lym -rd gds=build/gds -rd cells="$(QA_ROW)" -rd output=$@

build/qa/upclat_qa_row.log: build/qa/upclat_qa_row.gds $(QA_DECK) $(TEMPLATE)
	@$(OWN_TMP) $(KLAYOUT) -b -r $(QA_DECK) -rd gds=$< -rd cell=upclat_qa_row -rd row=1 -rd template=$(TEMPLATE) \
		-rd report=build/qa/upclat_qa_row.lyrdb > $@ 2>&1; tail -n 1 $@
