# ---------------------------------------------------------------------------------------------------------------
# Makefile                              build and test the WOKS library
# ---------------------------------------------------------------------------------------------------------------

# The package and its tools live in .venv, which the first make creates. Its bin folder leads PATH, so that
# sign-off's fault runs and the lclayout runner find the same python3 and lclayout as the recipes.
VENV    := $(CURDIR)/.venv
BASE    := $(shell command -v python3.11 || command -v python3)
export PATH := $(VENV)/bin:$(PATH)
PYTHON  ?= python3
SIGNOFF ?= signoff
INSTALL := $(VENV)/.installed
TESTING := $(VENV)/.testing

CELLS   := INV_1 MAJ3_1 DLXDICE_1 DFFDICE_1 TAP FILL1 FILL4 LATCH_REF
LIBERTY := INV_1 MAJ3_1 DLXDICE_1 DFFDICE_1 TAP FILL1 FILL4
LOGIC   := INV_1 MAJ3_1 DLXDICE_1 DFFDICE_1 LATCH_REF
SOURCES := $(wildcard woks/*.py woks/*.toml woks/cells/*.py cells/placements/*.json)
CHARACTERISER := $(wildcard woks/characterize/*.py) woks/logic.py woks/library.toml
PLACED  := INV_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/woks3v3.lef
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS    := build/lib/woks__tt_025C_3v30.lib build/lib/woks__ss_100C_3v00.lib
MODELS  := $(LOGIC:%=build/verilog/%.v)

.PHONY: all venv gds lef extract lib verilog placements views rules sizing unit checks arrangements signoff seu-study test clean

all: gds lef lib verilog

include block/sim.mk block/flow.mk

# ---- python environment ----------------------------------------------------------------------------------------

$(INSTALL): pyproject.toml
	$(BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e .
	touch $@

$(TESTING): $(INSTALL)
	$(VENV)/bin/python -m pip install -q -e ".[test,lclayout]"
	touch $@

venv: $(TESTING)

# ---- layouts and abstracts -------------------------------------------------------------------------------------

gds: $(GDS) build/gds/INV_TUTORIAL.gds

build/gds/%.gds: $(SOURCES) | $(INSTALL)
	$(PYTHON) -m woks.build gds $*

lef: build/lef/.stamp

build/lef/.stamp: $(SOURCES) | $(INSTALL)
	$(PYTHON) -m woks.build lef $(CELLS)
	touch $@

# ---- extraction and characterisation ---------------------------------------------------------------------------

# The cells are characterised on the very netlists that sign-off simulates, so signoff extract writes them.
extract: build/extracted/.stamp

build/extracted/.stamp: $(GDS) cdl/*.cdl signoff/woks.toml
	$(SIGNOFF) extract signoff/woks.toml $(CELLS)
	touch $@

lib: build/lib/.stamp

build/lib/.stamp: build/extracted/.stamp build/lef/.stamp $(CHARACTERISER) signoff/woks.limits.toml | $(INSTALL)
	$(PYTHON) -m woks.characterize $(LIBERTY) --out build/lib --work build/char
	touch $@

verilog: build/verilog/.stamp

build/verilog/.stamp: build/lib/.stamp woks/verilog.py | $(INSTALL)
	$(PYTHON) -m woks.verilog $(LOGIC) --lib build/lib/woks__tt_025C_3v30.lib --out build/verilog
	touch $@

# ---- lclayout placements ---------------------------------------------------------------------------------------

# Cells are built from the committed placements, so that a build needs no lclayout. This target runs lclayout
# again into build/placements, which sign-off compares with the committed files.
placements: $(TESTING)
	$(PYTHON) -m woks.cells.lclayout $(PLACED) --out build/placements

# ---- committed views -------------------------------------------------------------------------------------------

views: lef lib verilog placements rules sizing
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	cp $(PLACED:%=build/placements/%.json) cells/placements/
	cp build/doc/rule_study.rst doc/
	cp build/doc/sizing.rst doc/

# ---- rule table study ------------------------------------------------------------------------------------------

# Every rule row drawn at its value and one grid step under it, through Magic's full rules and the kit's deck.
# The report is committed as doc/rule_study.rst, which sign-off compares with this build.
rules: $(INSTALL)
	$(PYTHON) -m woks.rule_study --out build/rules --report build/doc/rule_study.rst

# ---- width ratio study -----------------------------------------------------------------------------------------

# Wp swept at Wn = 0.75 um at tt and ss, with a second ngspice run at the balance. The report is committed as
# doc/sizing.rst, which sign-off compares with this build.
sizing: $(INSTALL)
	$(PYTHON) -m woks.sizing --out build/sizing --report build/doc/sizing.rst

# ---- upset study -----------------------------------------------------------------------------------------------

# The margin of DLXDICE_1 up to 100 Qcrit and the cost of hardening against LATCH_REF, for doc/seu.rst. Neither
# gates anything, so make test leaves them out.
seu-study: all
	$(SIGNOFF) sim signoff/woks.toml seu -D seu_study=--margin --out build/signoff/seu_study
	$(PYTHON) -m woks.hardening --work build/hardening

# ---- tests -----------------------------------------------------------------------------------------------------

unit: gds $(TESTING)
	$(PYTHON) -m pytest -q tests

checks: gds $(INSTALL)
	$(PYTHON) -m woks.checks.npc $(GDS)

# Where the routed block holds the arrangements of cells that the row template was set against
arrangements: block
	$(PYTHON) -m woks.arrangements $(BLOCK_OUT)/6_final.def --lef lef/*.lef

signoff: all placements rules sizing block $(TESTING)
	$(SIGNOFF) run signoff/woks.toml
	$(SIGNOFF) run signoff/tutorial_inverter.toml

test: all unit checks block-sim arrangements signoff
	$(PYTHON) -m woks.threshold --report build/signoff/tutorial_inverter/report.json
	$(PYTHON) -m woks.crosscheck --lib lib/woks__tt_025C_3v30.lib --bench build/signoff/woks/spec/rise_fall/tt/rise_fall.json
	$(PYTHON) -m woks.crosscheck --lib lib/woks__ss_100C_3v00.lib --bench build/signoff/woks/spec/rise_fall/ss/rise_fall.json
	$(PYTHON) -m woks.characterize.sweep DLXDICE_1 DFFDICE_1 --lib lib/woks__tt_025C_3v30.lib --work build/sweep
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
