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

CELLS   := INV_1 TAP FILL1 FILL4
SOURCES := $(wildcard woks/*.py woks/*.toml woks/cells/*.py cells/placements/*.json)
PLACED  := INV_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/woks3v3.lef

.PHONY: all venv gds lef placements views rules unit checks signoff test clean

all: gds lef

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

# ---- lclayout placements ---------------------------------------------------------------------------------------

# Cells are built from the committed placements, so that a build needs no lclayout. This target runs lclayout
# again into build/placements, which sign-off compares with the committed files.
placements: $(TESTING)
	$(PYTHON) -m woks.cells.lclayout $(PLACED) --out build/placements

# ---- committed views -------------------------------------------------------------------------------------------

views: lef placements rules
	cp $(LEF) lef/
	cp $(PLACED:%=build/placements/%.json) cells/placements/
	cp build/doc/rule_study.rst doc/

# ---- rule table study ------------------------------------------------------------------------------------------

# Every rule row drawn at its value and one grid step under it, through Magic's full rules and the kit's deck.
# The report is committed as doc/rule_study.rst, which sign-off compares with this build.
rules: $(INSTALL)
	$(PYTHON) -m woks.rule_study --out build/rules --report build/doc/rule_study.rst

# ---- tests -----------------------------------------------------------------------------------------------------

unit: gds $(TESTING)
	$(PYTHON) -m pytest -q tests

checks: gds $(INSTALL)
	$(PYTHON) -m woks.checks.npc $(GDS)
	$(PYTHON) -m woks.junction --gds build/gds --out build/junction

signoff: all placements rules $(TESTING)
	$(SIGNOFF) run signoff/woks.toml
	$(SIGNOFF) run signoff/tutorial_inverter.toml

test: all unit checks signoff
	$(PYTHON) -m woks.threshold --report build/signoff/tutorial_inverter/report.json
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
